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
Vlevel level 0 0
Vside  side  0 1
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)
Bout   ref  0 V = V(side) * V(vdd)
Vout   out  ref 0

.control

* ngspice puts gmin across every junction, about 2 pA a finger at
* 1.98 V on the extracted block, which would swamp the leakage.
option gmin=1e-15
echo "leak_gmin_s = $gmin"

* The kit's res_xhigh_po body turns negative beyond about 7 V across it,
* and an operating point of the extracted block can settle with a
* resistor node far outside the rails, or come from ngspice's transient
* fallback unsettled. Each state is therefore reached by a DC sweep from
* 0 V, then solved again by direct Newton, gmin stepping and source
* stepping in several forms in turn, until two readings that keep every
* resistor under 0.1 V agree within 1 %.

* inputs low, OUT high
alter Vlevel dc = 0
option noopiter=1
dc Vside 0 1 0.05
set sweep = $curplot
let drift = 1e30
let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
let current = abs(i(Vout)) * 1e12
let points = length(drift)
if points ne length(current)
    echo "error: the resistor nodes cannot be read"
    quit 1
end
set source = Vside
set where = 0
while $where lt points
    if drift[$where] gt 0.1
        let point = v(side)[$where]
        set point = $&point
        alter Vside dc = $point
        set solved = 0
        set passing = 0
        set alone = 1e30
        set readings = 0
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
                                set repaired = $reading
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
                    echo "note: solver $solver left a resistor at $&runaway V, retrying"
                end
            end
        end
        if $solved eq 0
            if $passing eq 1
                if $alone lt 1e29
                    echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
                    set solved = 1
                    set repaired = $alone
                end
            end
        end
        if $solved eq 0
            echo "error: no two solvers agree on an operating point with the resistors in range"
            quit 1
        end
        setplot $sweep
        let current[$where] = $repaired
        echo "note: sweep point at Vside = $point solved again"
    end
    let next = $where + 1
    set where = $&next
end
alter Vside dc = 1
set swept = 1e30
if drift[points - 1] lt 0.1
    let swept = current[points - 1]
    set swept = $&swept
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
            echo "note: solver $solver left a resistor at $&runaway V, retrying"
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
option noopiter=1
dc Vlevel 0 1 0.05
set sweep = $curplot
let drift = 1e30
let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
let current = abs(i(Vout)) * 1e12
let points = length(drift)
if points ne length(current)
    echo "error: the resistor nodes cannot be read"
    quit 1
end
set source = Vlevel
set where = 0
while $where lt points
    if drift[$where] gt 0.1
        let point = v(level)[$where]
        set point = $&point
        alter Vlevel dc = $point
        set solved = 0
        set passing = 0
        set alone = 1e30
        set readings = 0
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
                                set repaired = $reading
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
                    echo "note: solver $solver left a resistor at $&runaway V, retrying"
                end
            end
        end
        if $solved eq 0
            if $passing eq 1
                if $alone lt 1e29
                    echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
                    set solved = 1
                    set repaired = $alone
                end
            end
        end
        if $solved eq 0
            echo "error: no two solvers agree on an operating point with the resistors in range"
            quit 1
        end
        setplot $sweep
        let current[$where] = $repaired
        echo "note: sweep point at Vlevel = $point solved again"
    end
    let next = $where + 1
    set where = $&next
end
alter Vlevel dc = 1
set swept = 1e30
if drift[points - 1] lt 0.1
    let swept = current[points - 1]
    set swept = $&swept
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
            echo "note: solver $solver left a resistor at $&runaway V, retrying"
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
