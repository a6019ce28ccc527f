* leak.sp: off-channel leakage into OUT, amux4
*----------------------------------------------------------------------
* EN is low, so every channel is open. OUT is held at one rail and every
* input at the other, and the current into OUT is printed as a positive
* magnitude in pA for each direction.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select levels
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Ven    en   0 0
Vs0    s0   0 0
Vs1    s1   0 0

* inputs and OUT, each at a fraction of VDD
Vlevel level 0 DC 0 PWL(0 0 1 0)
Vside  side  0 DC 1 PWL(0 0 1 0)
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)
Bout   ref  0 V = V(side) * V(vdd)
Vout   out  ref 0

* Every pad's series resistor is bypassed by 1 S in the operating point
* of each transient, and the bypass falls smoothly to nothing between 10
* and 30 ns, as in supply.sp. ngspice names the block's nets by the
* instance path, so the bypass reaches X from here.
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 DC 0 PWL(0 1 10n 1 30n 0)

.control

* ngspice puts gmin across every junction, about 2 pA a finger at
* 1.98 V on the extracted block, which would swamp the leakage.
option gmin=1e-15
echo "leak_gmin_s = $gmin"

* transient timing, and the bound on the gate lines
set settle  = 1e-6
set reached = 2e-6
set hold    = 20e-6
set stop    = 22e-6
set strayed = 0.1

* The kit's res_xhigh_po body turns negative beyond about 7 V across it,
* and an operating point of the extracted block can settle with a
* resistor node far outside the rails, or come from ngspice's transient
* fallback unsettled. Signoff runs ngspice in its hs mode, in which a DC
* sweep solves every point afresh, so each state is first reached by a
* transient that ramps OUT or the inputs from 0 and holds them for
* 20 us. Its last point is one reading, taken when it keeps every
* resistor under 0.1 V and every gate line within 0.1 V of its rail and
* has settled within 1 % over the last 8 us. The state is then solved
* again by direct Newton, gmin stepping and source stepping in several
* forms in turn, until two readings that pass the same checks agree
* within 1 %.
option method=gear

* inputs low, OUT high
alter Vlevel dc = 0
alter @Vlevel[pwl] = [ 0 0 1 0 ]
alter @Vside[pwl] = [ 0 0 $settle 0 $reached 1 $stop 1 ]
alter Vside dc = 0
alter Vhold dc = 1
tran 10n $stop 0 200n
alter Vhold dc = 0
alter Vside dc = 1
set swept = 1e30
let ended = 0
let ended = time[length(time) - 1]
let drift = 1e30
let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
if length(drift) ne length(time)
    echo "error: the resistor nodes cannot be read"
    quit 1
end
let strays = 1e30
let strays = abs(v(xdut.t1_0)) + abs(v(xdut.t1b_0) - v(vdd)) + abs(v(xdut.t2_0)) + abs(v(xdut.t2b_0) - v(vdd)) + abs(v(xdut.sh_0) - v(vdd)) + abs(v(xdut.shb_0)) + abs(v(xdut.t1_1)) + abs(v(xdut.t1b_1) - v(vdd)) + abs(v(xdut.t2_1)) + abs(v(xdut.t2b_1) - v(vdd)) + abs(v(xdut.sh_1) - v(vdd)) + abs(v(xdut.shb_1)) + abs(v(xdut.t1_2)) + abs(v(xdut.t1b_2) - v(vdd)) + abs(v(xdut.t2_2)) + abs(v(xdut.t2b_2) - v(vdd)) + abs(v(xdut.sh_2) - v(vdd)) + abs(v(xdut.shb_2)) + abs(v(xdut.t1_3)) + abs(v(xdut.t1b_3) - v(vdd)) + abs(v(xdut.t2_3)) + abs(v(xdut.t2b_3) - v(vdd)) + abs(v(xdut.sh_3) - v(vdd)) + abs(v(xdut.shb_3))
if length(strays) ne length(time)
    echo "error: the gate lines cannot be read"
    quit 1
end
let current = abs(i(Vout)) * 1e12
let final = floor(mean(time le ($stop - 2e-9)) * length(time) - 0.5)
let earlier = floor(mean(time le ($stop - 0.4 * $hold)) * length(time) - 0.5)
let reading = current[final]
let change = abs(reading - current[earlier])
let limit = 0.01 * reading
if limit lt 0.01
    let limit = 0.01
end
let held = drift[final]
let off = strays[final]
if ended lt 0.999 * $stop
    echo "note: the transient to OUT high stopped at $&ended s"
else
    if held gt 0.1
        echo "note: the transient to OUT high leaves a resistor at $&held V"
    else
        if off gt $strayed
            echo "note: the transient to OUT high leaves the gate lines $&off V from their rails"
        else
            if change gt limit
                echo "note: the transient to OUT high still settles by $&change pA"
            else
                set swept = $&reading
            end
        end
    end
end
set solved = 0
set passing = 0
set alone = 1e30
if $swept lt 1e29
    set passing = 1
end
set readings = ( 0 $swept )
foreach solver 1 2 3 4 5 6 7
    if $solved eq 0
        if $solver eq 1
            option noopiter=0
            option gminsteps=1
            option srcsteps=1
        end
        if $solver eq 2
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
        if $solver eq 3
            option noopiter=1
            option gminsteps=0
            option srcsteps=20
        end
        if $solver eq 4
            option noopiter=1
            option gminsteps=0
            option srcsteps=200
        end
        if $solver eq 5
            option noopiter=1
            option gminsteps=0
            option srcsteps=50
        end
        if $solver eq 6
            option noopiter=1
            option gminsteps=100
            option srcsteps=0
        end
        if $solver eq 7
            option noopiter=1
            option gminsteps=0
            option srcsteps=500
        end
        op
        option noopiter=1
        option gminsteps=1
        option srcsteps=1
        let runaway = 1e30
        let runaway = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
        let strays = 1e30
        let strays = abs(v(xdut.t1_0)) + abs(v(xdut.t1b_0) - v(vdd)) + abs(v(xdut.t2_0)) + abs(v(xdut.t2b_0) - v(vdd)) + abs(v(xdut.sh_0) - v(vdd)) + abs(v(xdut.shb_0)) + abs(v(xdut.t1_1)) + abs(v(xdut.t1b_1) - v(vdd)) + abs(v(xdut.t2_1)) + abs(v(xdut.t2b_1) - v(vdd)) + abs(v(xdut.sh_1) - v(vdd)) + abs(v(xdut.shb_1)) + abs(v(xdut.t1_2)) + abs(v(xdut.t1b_2) - v(vdd)) + abs(v(xdut.t2_2)) + abs(v(xdut.t2b_2) - v(vdd)) + abs(v(xdut.sh_2) - v(vdd)) + abs(v(xdut.shb_2)) + abs(v(xdut.t1_3)) + abs(v(xdut.t1b_3) - v(vdd)) + abs(v(xdut.t2_3)) + abs(v(xdut.t2b_3) - v(vdd)) + abs(v(xdut.sh_3) - v(vdd)) + abs(v(xdut.shb_3))
        if strays ge $strayed
            echo "note: solver $solver leaves the gate lines $&strays V from their rails, retrying"
            let runaway = 1e30
        end
        if runaway lt 0.1
            let reading = abs(i(Vout)) * 1e12
            set reading = $&reading
            let count = $passing + 1
            set passing = $&count
            if $solver eq 1
                set alone = $reading
            end
            set position = 0
            foreach earlier $readings
                if $position gt 0
                    let gap = abs($reading - $earlier)
                    let bound = 0.01 * abs($earlier)
                    if bound lt 0.01
                        let bound = 0.01
                    end
                    if gap le bound
                        set solved = 1
                        set high = $reading
                    end
                end
                let next = $position + 1
                set position = $&next
            end
            if $solved eq 0
                echo "note: solver $solver reads $reading, looking for a second solver that agrees"
                set readings = ( $readings $reading )
            end
        else
            if runaway lt 1e29
                echo "note: solver $solver left a resistor at $&runaway V, retrying"
            end
        end
    end
end
if $solved eq 0
    if $passing eq 1
        if $alone lt 1e29
            echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
            set solved = 1
            set high = $alone
        end
    end
end
if $solved eq 0
    echo "error: no two solvers agree on an operating point with the resistors in range"
    quit 1
end
echo "leak_pa = $high"
echo "leak_out_high_pa = $high"

* inputs high, OUT low
alter Vside dc = 0
alter @Vside[pwl] = [ 0 0 1 0 ]
alter @Vlevel[pwl] = [ 0 0 $settle 0 $reached 1 $stop 1 ]
alter Vlevel dc = 0
alter Vhold dc = 1
tran 10n $stop 0 200n
alter Vhold dc = 0
alter Vlevel dc = 1
set swept = 1e30
let ended = 0
let ended = time[length(time) - 1]
let drift = 1e30
let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
if length(drift) ne length(time)
    echo "error: the resistor nodes cannot be read"
    quit 1
end
let strays = 1e30
let strays = abs(v(xdut.t1_0)) + abs(v(xdut.t1b_0) - v(vdd)) + abs(v(xdut.t2_0)) + abs(v(xdut.t2b_0) - v(vdd)) + abs(v(xdut.sh_0) - v(vdd)) + abs(v(xdut.shb_0)) + abs(v(xdut.t1_1)) + abs(v(xdut.t1b_1) - v(vdd)) + abs(v(xdut.t2_1)) + abs(v(xdut.t2b_1) - v(vdd)) + abs(v(xdut.sh_1) - v(vdd)) + abs(v(xdut.shb_1)) + abs(v(xdut.t1_2)) + abs(v(xdut.t1b_2) - v(vdd)) + abs(v(xdut.t2_2)) + abs(v(xdut.t2b_2) - v(vdd)) + abs(v(xdut.sh_2) - v(vdd)) + abs(v(xdut.shb_2)) + abs(v(xdut.t1_3)) + abs(v(xdut.t1b_3) - v(vdd)) + abs(v(xdut.t2_3)) + abs(v(xdut.t2b_3) - v(vdd)) + abs(v(xdut.sh_3) - v(vdd)) + abs(v(xdut.shb_3))
if length(strays) ne length(time)
    echo "error: the gate lines cannot be read"
    quit 1
end
let current = abs(i(Vout)) * 1e12
let final = floor(mean(time le ($stop - 2e-9)) * length(time) - 0.5)
let earlier = floor(mean(time le ($stop - 0.4 * $hold)) * length(time) - 0.5)
let reading = current[final]
let change = abs(reading - current[earlier])
let limit = 0.01 * reading
if limit lt 0.01
    let limit = 0.01
end
let held = drift[final]
let off = strays[final]
if ended lt 0.999 * $stop
    echo "note: the transient to the inputs high stopped at $&ended s"
else
    if held gt 0.1
        echo "note: the transient to the inputs high leaves a resistor at $&held V"
    else
        if off gt $strayed
            echo "note: the transient to the inputs high leaves the gate lines $&off V from their rails"
        else
            if change gt limit
                echo "note: the transient to the inputs high still settles by $&change pA"
            else
                set swept = $&reading
            end
        end
    end
end
set solved = 0
set passing = 0
set alone = 1e30
if $swept lt 1e29
    set passing = 1
end
set readings = ( 0 $swept )
foreach solver 1 2 3 4 5 6 7
    if $solved eq 0
        if $solver eq 1
            option noopiter=0
            option gminsteps=1
            option srcsteps=1
        end
        if $solver eq 2
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
        if $solver eq 3
            option noopiter=1
            option gminsteps=0
            option srcsteps=20
        end
        if $solver eq 4
            option noopiter=1
            option gminsteps=0
            option srcsteps=200
        end
        if $solver eq 5
            option noopiter=1
            option gminsteps=0
            option srcsteps=50
        end
        if $solver eq 6
            option noopiter=1
            option gminsteps=100
            option srcsteps=0
        end
        if $solver eq 7
            option noopiter=1
            option gminsteps=0
            option srcsteps=500
        end
        op
        option noopiter=1
        option gminsteps=1
        option srcsteps=1
        let runaway = 1e30
        let runaway = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
        let strays = 1e30
        let strays = abs(v(xdut.t1_0)) + abs(v(xdut.t1b_0) - v(vdd)) + abs(v(xdut.t2_0)) + abs(v(xdut.t2b_0) - v(vdd)) + abs(v(xdut.sh_0) - v(vdd)) + abs(v(xdut.shb_0)) + abs(v(xdut.t1_1)) + abs(v(xdut.t1b_1) - v(vdd)) + abs(v(xdut.t2_1)) + abs(v(xdut.t2b_1) - v(vdd)) + abs(v(xdut.sh_1) - v(vdd)) + abs(v(xdut.shb_1)) + abs(v(xdut.t1_2)) + abs(v(xdut.t1b_2) - v(vdd)) + abs(v(xdut.t2_2)) + abs(v(xdut.t2b_2) - v(vdd)) + abs(v(xdut.sh_2) - v(vdd)) + abs(v(xdut.shb_2)) + abs(v(xdut.t1_3)) + abs(v(xdut.t1b_3) - v(vdd)) + abs(v(xdut.t2_3)) + abs(v(xdut.t2b_3) - v(vdd)) + abs(v(xdut.sh_3) - v(vdd)) + abs(v(xdut.shb_3))
        if strays ge $strayed
            echo "note: solver $solver leaves the gate lines $&strays V from their rails, retrying"
            let runaway = 1e30
        end
        if runaway lt 0.1
            let reading = abs(i(Vout)) * 1e12
            set reading = $&reading
            let count = $passing + 1
            set passing = $&count
            if $solver eq 1
                set alone = $reading
            end
            set position = 0
            foreach earlier $readings
                if $position gt 0
                    let gap = abs($reading - $earlier)
                    let bound = 0.01 * abs($earlier)
                    if bound lt 0.01
                        let bound = 0.01
                    end
                    if gap le bound
                        set solved = 1
                        set low = $reading
                    end
                end
                let next = $position + 1
                set position = $&next
            end
            if $solved eq 0
                echo "note: solver $solver reads $reading, looking for a second solver that agrees"
                set readings = ( $readings $reading )
            end
        else
            if runaway lt 1e29
                echo "note: solver $solver left a resistor at $&runaway V, retrying"
            end
        end
    end
end
if $solved eq 0
    if $passing eq 1
        if $alone lt 1e29
            echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
            set solved = 1
            set low = $alone
        end
    end
end
if $solved eq 0
    echo "error: no two solvers agree on an operating point with the resistors in range"
    quit 1
end
echo "leak_pa = $low"
echo "leak_out_low_pa = $low"
.endc

.end
