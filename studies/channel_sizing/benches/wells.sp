* wells.sp: settling of channel 0's switched wells after EN rises
*----------------------------------------------------------------------
* EN rises at 100 ns with every input at VDD/2 and 10 pF on OUT. The
* deck prints the largest offset of the four wells of channel 0 from
* their channel nodes (X0 for TG1, M0 for TG2) at 1, 2, 3, 4 and 6 us
* after the edge, in mV.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vs0    s0   0 0
Vs1    s1   0 0
Ven    en   0 PWL(0 0 100n 0 101n {vdd})

* inputs and load
Bin0   in0  0 V = V(vdd) / 2
Bin1   in1  0 V = V(vdd) / 2
Bin2   in2  0 V = V(vdd) / 2
Bin3   in3  0 V = V(vdd) / 2
Cload  out  0 10p

.control
save v(xdut.x0) v(xdut.m0) v(xdut.bn1_0) v(xdut.bp1_0) v(xdut.bn2_0) v(xdut.bp2_0) v(in0)
option noopiter=1
option gminsteps=1
option srcsteps=1
tran 1n 6.2u 0 10n

* A missing well leaves the check at the value set before it.
let drop = 1e30
let drop = vecmax(abs(v(in0) - v(xdut.x0)))
if drop gt 0.1
    echo "error: the series resistor carries $&drop V, a false operating point"
    quit 1
end
let offset = -1
let offset = abs(v(xdut.bn1_0) - v(xdut.x0))
if length(offset) lt 2
    echo "error: a well of channel 0 is not in the netlist"
    quit 1
end
let offset = -1
let offset = max(max(abs(v(xdut.bn1_0) - v(xdut.x0)), abs(v(xdut.bp1_0) - v(xdut.x0))), max(abs(v(xdut.bn2_0) - v(xdut.m0)), abs(v(xdut.bp2_0) - v(xdut.m0))))
if length(offset) lt 2
    echo "error: a well of channel 0 is not in the netlist"
    quit 1
end

foreach delay 1 2 3 4 6
    let moment = $delay * 1e-6 + 100e-9
    meas tran reading find offset at=$&moment
    let millivolts = reading * 1000
    echo "wells_offset_{$delay}us_mv = $&millivolts"
end
.endc

.end
