* ron.sp: on-resistance of each closed amux4 channel over the input range
*----------------------------------------------------------------------
* Every input follows one level, set as a fraction of VDD, and OUT is
* held 10 mV below it, so the closed channel carries 10 mV over its
* resistance. Each channel prints the largest resistance of its sweep.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* Direct Newton on the extracted block can settle on a false operating
* point with the resistor nodes far outside the rails, so every operating
* point starts from gmin stepping instead.
.option noopiter

* supplies and select levels
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vbit0  bit0 0 0
Vbit1  bit1 0 0
Ben    en   0 V = V(vdd)
Bs0    s0   0 V = V(bit0) * V(vdd)
Bs1    s1   0 V = V(bit1) * V(vdd)

* inputs and the 10 mV drop to OUT
Vlevel level 0 0
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)
Bref   ref  0 V = V(level) * V(vdd)
Vdrop  out ref -0.01

.control
alter Vbit0 dc = 0
alter Vbit1 dc = 0
dc Vlevel 0 1 0.01
let ron = 0.01 / abs(i(Vdrop))
let worst = maximum(ron)
echo "ron_ohm = $&worst"
echo "ron_channel0_ohm = $&worst"

alter Vbit0 dc = 1
alter Vbit1 dc = 0
dc Vlevel 0 1 0.01
let ron = 0.01 / abs(i(Vdrop))
let worst = maximum(ron)
echo "ron_ohm = $&worst"
echo "ron_channel1_ohm = $&worst"

alter Vbit0 dc = 0
alter Vbit1 dc = 1
dc Vlevel 0 1 0.01
let ron = 0.01 / abs(i(Vdrop))
let worst = maximum(ron)
echo "ron_ohm = $&worst"
echo "ron_channel2_ohm = $&worst"

alter Vbit0 dc = 1
alter Vbit1 dc = 1
dc Vlevel 0 1 0.01
let ron = 0.01 / abs(i(Vdrop))
let worst = maximum(ron)
echo "ron_ohm = $&worst"
echo "ron_channel3_ohm = $&worst"
.endc

.end
