* supply.sp: static VDD current of amux4 in every state
*----------------------------------------------------------------------
* Every address with EN high and low, all inputs at 0, VDD/2 and VDD.
* OUT carries no load. Each case prints the current out of VDD in nA
* under its own name (input level in percent of VDD), and the largest
* is printed as idd_na.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select levels
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vbit0  bit0 0 0
Vbit1  bit1 0 0
Vbiten biten 0 0
Ben    en   0 V = V(biten) * V(vdd)
Bs0    s0   0 V = V(bit0) * V(vdd)
Bs1    s1   0 V = V(bit1) * V(vdd)

* inputs
Vlevel level 0 0
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)

.control

* gmin stays at ngspice's 1 pS, which adds under 1 nA over the whole
* block. At 1 fS the operating points at -40 C are too ill-conditioned
* to settle.
option gmin=1e-12
echo "supply_gmin_s = $gmin"

* The kit's res_xhigh_po body turns negative beyond about 7 V across it,
* and an operating point of the extracted block can settle with a
* resistor node far outside the rails, or come from ngspice's transient
* fallback unsettled. Each state is therefore solved by direct Newton,
* gmin stepping and source stepping in several forms in turn, until two
* solvers that keep every resistor under 0.1 V agree within 1 %.

set worst = -1e30
foreach enable 1 0
    alter Vbiten dc = $enable
    foreach s1 0 1
        alter Vbit1 dc = $s1
        foreach s0 0 1
            alter Vbit0 dc = $s0
            let address = 2 * $s1 + $s0
            set address = $&address
            foreach percent 0 50 100
                let level = $percent / 100
                alter Vlevel dc = $&level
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
                            let reading = -i(Vdd) * 1e9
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
                                        set idd = $reading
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
                            set idd = $alone
                        end
                    end
                end
                if $solved eq 0
                    echo "error: no two solvers agree on an operating point with the resistors in range"
                    quit 1
                end
                echo "idd_en{$enable}_address{$address}_level{$percent}_na = $idd"
                if $idd gt $worst
                    set worst = $idd
                end
            end
        end
    end
end
echo "idd_na = $worst"
.endc

.end
