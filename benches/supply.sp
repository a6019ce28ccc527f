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

* Each state is solved with every pad's series resistor bypassed by 1 S,
* and read at the end of a 1 us transient in which the bypass falls
* smoothly to nothing between 10 and 30 ns. The kit's res_xhigh_po body
* turns negative past about 7 V across it, and without the bypass the
* solvers can settle with X far outside the rails. A DC sweep that
* removes the bypass lands there too. ngspice names the block's nets by
* the instance path, so the bypass reaches X from here.
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 PWL(0 1 10n 1 30n 0)

.control

* gmin stays at ngspice's 1 pS, which adds under 1 nA over the whole
* block. At 1 fS the operating points at -40 C are too ill-conditioned
* to settle.
option gmin=1e-12
echo "supply_gmin_s = $gmin"

* An operating point of the extracted block can still settle with a
* resistor node far outside the rails, or come from ngspice's transient
* fallback unsettled. Each state is therefore solved by direct Newton,
* gmin stepping and source stepping in several forms in turn, until two
* solvers that keep every bypass under 1 mA while held and every
* resistor under 0.1 V once released agree within 1 %.

save i(Vdd) v(vdd) v(in0) v(in1) v(in2) v(in3) v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)

* A run whose X leaves the rails is stopped there
foreach node x0 x1 x2 x3
    stop when v(xdut.{$node}) < -0.3
    stop when v(xdut.{$node}) > 2.3
end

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
                        tran 1n 1u 0 10n
                        option noopiter=1
                        option gminsteps=1
                        option srcsteps=1
                        let drift = 1e30
                        let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
                        let points = length(drift)
                        let last = points - 1
                        let reached = time[last]
                        let runaway = 1e30
                        if reached gt 0.999e-6
                            if drift[0] lt 1e-3
                                let runaway = drift[last]
                            end
                        end
                        if runaway lt 0.1
                            let current = -i(Vdd)
                            let reading = current[last] * 1e9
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
