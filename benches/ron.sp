* ron.sp: on-resistance of the closed channel over the input range
*----------------------------------------------------------------------
* Each input level is set as a fraction of VDD, and OUT is held 10 mV
* below IN, so the figure is the largest of 10 mV over the current.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in m out t1 t1b sh shb t2 t2b vdd vss channel

* supplies and closed-channel gate levels
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Vt1   t1  0 {vdd}
Vt1b  t1b 0 0
Vt2   t2  0 {vdd}
Vt2b  t2b 0 0
Vsh   sh  0 0
Vshb  shb 0 {vdd}

* input sweep and 10 mV drop to OUT
Vlevel level 0 0
Bin    in  0 V = V(level) * V(vdd)
Vdrop  out in -0.01

.control
dc Vlevel 0 1 0.01
let ron = 0.01 / abs(i(Vdrop))
let worst = maximum(ron)
echo "ron_ohm = $&worst"
.endc

.end
