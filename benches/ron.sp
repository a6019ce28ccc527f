* ron.sp: on-resistance of each closed amux4 channel over the input range
*----------------------------------------------------------------------
* The closed channel's input follows a level, set as a fraction of VDD,
* and OUT is held 10 mV below it, so the channel carries 10 mV over its
* resistance. Each channel prints the largest resistance of its sweep.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select levels
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vbit0  bit0 0 0
Vbit1  bit1 0 0
Ben    en   0 V = V(vdd)
Bs0    s0   0 V = V(bit0) * V(vdd)
Bs1    s1   0 V = V(bit1) * V(vdd)

* Inputs and the 10 mV drop to OUT. The open channels' inputs sit at
* VDD/2, because with them near VDD the operating point of the
* extracted block can land where an open channel's resistor runs away.
Vlevel level 0 0
Vsel0  sel0 0 1
Vsel1  sel1 0 0
Vsel2  sel2 0 0
Vsel3  sel3 0 0
Bin0   in0  0 V = V(vdd) * (V(sel0) * V(level) + (1 - V(sel0)) * 0.5)
Bin1   in1  0 V = V(vdd) * (V(sel1) * V(level) + (1 - V(sel1)) * 0.5)
Bin2   in2  0 V = V(vdd) * (V(sel2) * V(level) + (1 - V(sel2)) * 0.5)
Bin3   in3  0 V = V(vdd) * (V(sel3) * V(level) + (1 - V(sel3)) * 0.5)
Bref   ref  0 V = V(level) * V(vdd)
Vdrop  out ref -0.01

.control
foreach channel 0 1 2 3
    let bit0 = $channel % 2
    let bit1 = floor($channel / 2)
    alter Vbit0 dc = $&bit0
    alter Vbit1 dc = $&bit1
    foreach other 0 1 2 3
        alter Vsel{$other} dc = 0
    end
    alter Vsel{$channel} dc = 1

    * The kit's res_xhigh_po body turns negative beyond about 7 V across
    * it, and a fresh operating point of the extracted block can settle
    * with a resistor node far outside the rails. A sweep point where a
    * resistor carries more than 0.1 V is solved again alone by
    * several solvers in turn, until two of them agree within 1 %.
    option noopiter=1
    dc Vlevel 0 1 0.01
    set sweep = $curplot
    let drift = 1e30
    let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
    let current = abs(i(Vdrop))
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
                        let reading = abs(i(Vdrop))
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
                                if bound lt 1e-12
                                    let bound = 1e-12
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
    if vecmin(current) eq 0
        echo "error: channel $channel carries no current"
        quit 1
    end
    let ron = 0.01 / current
    let worst = vecmax(ron)
    echo "ron_ohm = $&worst"
    echo "ron_channel{$channel}_ohm = $&worst"
end
.endc

.end
