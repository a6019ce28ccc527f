* split.sp: on-resistance of channel 0 split into resistor, TG1 and TG2
*----------------------------------------------------------------------
* Channel 0 is closed with OUT 10 mV below its input, and the input is
* swept from 0 to VDD in steps of VDD/50 with the other inputs at VDD/2.
* At the level where the total is largest, the drops from IN0 to X0, X0
* to M0 and M0 to OUT give each part's share.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vs0    s0   0 0
Vs1    s1   0 0
Ven    en   0 {vdd}

* closed channel and its neighbours
Vlevel level 0 0
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(vdd) / 2
Bin2   in2  0 V = V(vdd) / 2
Bin3   in3  0 V = V(vdd) / 2
Bout   out  0 V = V(level) * V(vdd) - 0.01

.control
option noopiter=1
option gminsteps=1
option srcsteps=1
dc Vlevel 0 1 0.02

* A node that is missing leaves its check at the value set before it.
let drop = 1e30
let drop = vecmax(abs(v(in0) - v(xdut.x0)))
let inner = -1
let inner = vecmin(v(xdut.m0)) * 0 + 1
if inner lt 0
    echo "error: node m0 of channel 0 is not in the netlist"
    quit 1
end
if drop gt 0.1
    echo "error: the series resistor carries $&drop V, a false operating point"
    quit 1
end

let current = abs(i(Bout))
if vecmin(current) eq 0
    echo "error: channel 0 carries no current"
    quit 1
end
let total = 0.01 / current
let resistor = (v(in0) - v(xdut.x0)) / current
let first = (v(xdut.x0) - v(xdut.m0)) / current
let second = (v(xdut.m0) - v(out)) / current

* the first level that holds the largest total
let worst = vecmax(total)
let index = 0
let found = -1
repeat 51
    if found lt 0
        if total[index] ge worst
            let found = index
        end
    end
    let index = index + 1
end
let level = found * 0.02
let share_resistor = resistor[found]
let share_first = first[found]
let share_second = second[found]
echo "split_total_ohm = $&worst"
echo "split_level = $&level"
echo "split_resistor_ohm = $&share_resistor"
echo "split_tg1_ohm = $&share_first"
echo "split_tg2_ohm = $&share_second"
.endc

.end
