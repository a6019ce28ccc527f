* edges.sp: rise and fall of channel 0's TG2 lines
*----------------------------------------------------------------------
* EN rises at 100 ns and falls at 6.1 us with every input at VDD/2 and
* 10 pF on OUT. The deck prints the 10 to 90 % times of T2 and T2B of
* channel 0 on closing and on opening, in ns.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vs0    s0   0 0
Vs1    s1   0 0
Ven    en   0 PWL(0 0 100n 0 101n {vdd} 6.1u {vdd} 6.101u 0)

* inputs and load
Bin0   in0  0 V = V(vdd) / 2
Bin1   in1  0 V = V(vdd) / 2
Bin2   in2  0 V = V(vdd) / 2
Bin3   in3  0 V = V(vdd) / 2
Cload  out  0 10p

.control
save v(xdut.t2_0) v(xdut.t2b_0) v(xdut.x0) v(in0) v(vdd)
option noopiter=1
option gminsteps=1
option srcsteps=1
tran 1n 12u 0 10n

let drop = 1e30
let drop = vecmax(abs(v(in0) - v(xdut.x0)))
if drop gt 0.1
    echo "error: the series resistor carries $&drop V, a false operating point"
    quit 1
end
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* closing edges before 6 us, opening edges after it
meas tran t2_rise trig v(xdut.t2_0) val=$&low rise=1 targ v(xdut.t2_0) val=$&high rise=1
meas tran t2b_fall trig v(xdut.t2b_0) val=$&high fall=1 targ v(xdut.t2b_0) val=$&low fall=1
meas tran t2_fall trig v(xdut.t2_0) val=$&high fall=1 targ v(xdut.t2_0) val=$&low fall=1
meas tran t2b_rise trig v(xdut.t2b_0) val=$&low rise=1 targ v(xdut.t2b_0) val=$&high rise=1
let closed_at = 6e-6
meas tran t2_high find v(xdut.t2_0) at=$&closed_at
if t2_high lt high
    echo "error: T2 of channel 0 is not high before EN falls"
    quit 1
end
let rise = t2_rise * 1e9
let fall = t2b_fall * 1e9
let opening_fall = t2_fall * 1e9
let opening_rise = t2b_rise * 1e9
echo "edges_close_t2_rise_ns = $&rise"
echo "edges_close_t2b_fall_ns = $&fall"
echo "edges_open_t2_fall_ns = $&opening_fall"
echo "edges_open_t2b_rise_ns = $&opening_rise"
.endc

.end
