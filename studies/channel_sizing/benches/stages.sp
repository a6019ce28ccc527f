* stages.sp: OUT's move at each sequencer stage of channel 0
*----------------------------------------------------------------------
* EN rises at 100 ns and falls at 12.1 us with every input at each of
* VDD, VDD/2 and 0 and 10 pF on OUT, precharged to the input before EN rises. For both
* edges the deck prints the charge (10 pF times OUT's largest
* excursion from its level at the edge, over the edge's slot), the time
* of that excursion after the edge, OUT's move at the moment each of
* channel 0's lines crosses VDD/2, and the extremes of M0, G0 and of
* the six body nets of channel 0. The deck is for candidates with a
* split TG2.
*----------------------------------------------------------------------

.param vdd   = 1.8
.param lead  = 100n
.param slot  = 12u

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select
Vdd    vdd  0 {vdd}
Vss    vss  0 0
Vs0    s0   0 0
Vs1    s1   0 0
Ven    en   0 PWL(0 0 {lead} 0 {lead+1n} {vdd} {slot+lead} {vdd} {slot+lead+1n} 0)

* inputs and load
Vlevel level 0 0
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)
Cload  out  0 10p

* series resistors bypassed at the operating point, as in qinj.sp
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 PWL(0 1 10n 1 30n 0)

* precharge, open by 50 ns before EN rises
Bpre   pre  0 V = V(level) * V(vdd)
Spre   out  pre charge 0 precharge
.model precharge sw vt=0.5 vh=0 ron=100 roff=1e15
Vcharge charge 0 PWL(0 1 50n 1 51n 0)

.control
set lines = ( sh_0 shb_0 t1_0 t1b_0 t2a_0 t2ab_0 t2_0 t2b_0 br_0 brb_0 bc_0 bcb_0 )
set bodies = ( m0 g0 bn1_0 bp1_0 bn3_0 bp3_0 bn2_0 bp2_0 )
save v(out) v(vdd) v(in0) v(in1) v(in2) v(in3) v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
foreach node 0 1 2 3
    save v(xdut.xseries_r{$node}.x0.t1) v(xdut.xseries_r{$node}.x0.t2)
end
foreach node $lines $bodies
    save v(xdut.{$node})
end

set lead = 100e-9
set slot = 12e-6
let stop = 2 * $slot
set stop = $&stop

foreach node x0 x1 x2 x3
    stop when v(xdut.{$node}) < -0.3
    stop when v(xdut.{$node}) > 2.3
end

* Gear steps of at most 2 ns, as the study's qinj runs, unless own_step
* is 1, which leaves the step to ngspice
option method=gear
set own_step = 0
foreach percent 100 50 0
    let level = $percent / 100
    alter Vlevel dc = $&level

    * gmin stepping, then source stepping, then direct Newton
    set solved = 0
    foreach solver 3 1 2
        if $solved eq 0
            if $solver eq 1
                option noopiter=1
                option gminsteps=0
                option srcsteps=20
            end
            if $solver eq 2
                option noopiter=0
                option gminsteps=1
                option srcsteps=1
            end
            if $solver eq 3
                option noopiter=1
                option gminsteps=1
                option srcsteps=1
            end
            op
            let runaway = 1e30
            let runaway = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
            if runaway lt 1e-3
                if $own_step eq 1
                    tran 1n $stop
                else
                    tran 1n $stop 0 2n
                end
                let points = length(time)
                let reached = time[points - 1]
                let drift = 1e30
                let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
                meas tran closed_drift find drift at=$slot
                meas tran opened_drift find drift at=$stop
                let widest = 0
                foreach node 0 1 2 3
                    let across = vecmax(abs(v(xdut.xseries_r{$node}.x0.t1) - v(xdut.xseries_r{$node}.x0.t2)))
                    if across gt widest
                        let widest = across
                    end
                end
                * Lines are kicked past the rails by the gates they drive, but
                * a line more than 1 V outside marks a false state of its
                * resistor, and keeps every line resistor under the limiters'
                * 3 V.
                let rail = v(vdd)[0] + 1
                foreach line $lines
                    let above = vecmax(v(xdut.{$line})) - rail
                    let below = -1 - vecmin(v(xdut.{$line}))
                    if above gt 0
                        echo "note: line $line rises $&above V past VDD + 1 V"
                        let widest = 1e30
                    end
                    if below gt 0
                        echo "note: line $line falls $&below V below -1 V"
                        let widest = 1e30
                    end
                end
                if widest ge 3
                    echo "note: a series resistor's body reached $&widest V or a line left the rails"
                    let reached = 0
                end
                if reached gt 0.999 * $stop
                    if closed_drift lt 0.1
                        if opened_drift lt 0.1
                            set solved = 1
                        end
                    end
                end
            end
            if $solved eq 0
                echo "note: solver $solver left the resistors out of range, retrying"
            end
        end
    end
    if $solved eq 0
        echo "error: no solver kept the resistors in range at level $percent %"
        quit 1
    end

    let half = v(vdd)[0] / 2
    foreach closing 1 0
        if $closing eq 1
            set edge = close
            let start = $lead
            let bound = $slot
        else
            set edge = open
            let start = $slot + $lead
            let bound = $stop
        end
        let inside = (time ge start) * (time le bound)

        * charge and its moment
        meas tran before find v(out) at=$&start
        let excursion = abs(v(out) - before) * inside
        let peak = vecmax(excursion)
        let charge = peak * 10p * 1e15
        let at = vecmax((excursion ge peak) * time) - start
        let at_ns = at * 1e9
        echo "stages_{$edge}_level{$percent}_charge_fc = $&charge"
        echo "stages_{$edge}_level{$percent}_peak_ns = $&at_ns"
        meas tran after find v(out) at=$&bound
        let kept = (after - before) * 10p * 1e15
        echo "stages_{$edge}_level{$percent}_kept_fc = $&kept"

        * OUT at each line's crossing, set to a marker first, because a
        * measure that finds nothing keeps the value before
        foreach line $lines
            let trace = v(xdut.{$line})
            meas tran settled find v(xdut.{$line}) at=$&bound
            let away = ((trace - half) * (settled - half)) lt 0
            let crossed = vecmax(away * inside * time)
            if crossed gt start
                meas tran moved find v(out) at=$&crossed
                let move = (moved - before) * 10p * 1e15
                let crossed_ns = (crossed - start) * 1e9
                echo "stages_{$edge}_level{$percent}_{$line}_ns = $&crossed_ns"
                echo "stages_{$edge}_level{$percent}_{$line}_fc = $&move"
            else
                echo "stages_{$edge}_level{$percent}_{$line}_ns = none"
            end
        end

        * extremes of M and the bodies
        foreach node $bodies
            let trace = v(xdut.{$node})
            let lowest = vecmin(trace * inside + 1e3 * (1 - inside))
            let highest = vecmax(trace * inside - 1e3 * (1 - inside))
            echo "stages_{$edge}_level{$percent}_{$node}_low_v = $&lowest"
            echo "stages_{$edge}_level{$percent}_{$node}_high_v = $&highest"
        end
    end
end
.endc

.end
