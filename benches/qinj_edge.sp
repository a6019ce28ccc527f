* qinj_edge.sp: charge injected into 10 pF by one select edge, amux4
*----------------------------------------------------------------------
* The block starts with EN low at the given address. Where EN is high
* before the edge, EN rises at 100 ns and the channel closes and
* settles before the edge. At the edge one select line toggles (S0, S1
* or EN). All inputs sit at one level from ideal sources, and OUT is
* precharged to it before the first closing edge. The charge is 10 pF
* times OUT's largest excursion, of either sign, from its level at the
* edge, until 1 us after the last sequencer line has crossed VDD/2.
*----------------------------------------------------------------------

.param vdd     = 1.8
.param lead    = 100n
.param setup   = 12u
.param slot    = 12u

* state before the edge and the line that toggles (0 S0, 1 S1, 2 EN)
.param address = 0
.param enabled = 1
.param toggle  = 2
.param level   = 0.5

.param edge    = {lead + enabled * setup}
.param bit0    = {address - 2 * floor(address / 2)}
.param bit1    = {floor(address / 2)}
.param pre_end = {enabled * lead + (1 - enabled) * edge - 50n}

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies
Vdd    vdd  0 {vdd}
Vss    vss  0 0

* EN's setup rise and the edge, as unit steps
Vfirst first 0 PWL(0 0 {lead} 0 {lead+1n} 1)
Vedge  step  0 PWL(0 0 {edge} 0 {edge+1n} 1)
Ben    en   0 V = V(vdd) * ({enabled} * V(first) + ({toggle} == 2) * V(step) * (1 - 2 * {enabled}))
Bs0    s0   0 V = V(vdd) * ({bit0} + ({toggle} == 0) * V(step) * (1 - 2 * {bit0}))
Bs1    s1   0 V = V(vdd) * ({bit1} + ({toggle} == 1) * V(step) * (1 - 2 * {bit1}))

* inputs and load
Bin0   in0  0 V = {level} * V(vdd)
Bin1   in1  0 V = {level} * V(vdd)
Bin2   in2  0 V = {level} * V(vdd)
Bin3   in3  0 V = {level} * V(vdd)
Cload  out  0 10p

* Each pad's series resistor is bypassed by 1 S at the operating point,
* falling smoothly to nothing by 30 ns, as in qinj.sp, because the kit's
* res_xhigh_po body turns negative past about 7 V across it.
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 PWL(0 1 10n 1 30n 0)

* precharge, open 50 ns before the first closing edge
Bpre   pre  0 V = {level} * V(vdd)
Spre   out  pre charge 0 precharge
.model precharge sw vt=0.5 vh=0 ron=100 roff=1e15
Vcharge charge 0 PWL(0 1 {pre_end} 1 {pre_end+1n} 0)

* edge and end of the run, read by the control section
Vat    at   0 {edge}
Vend   end  0 {edge + slot}

.control
* sequencer lines that bound the window
set lines = ( sh_0 shb_0 t1_0 t1b_0 t2_0 t2b_0 sh_1 shb_1 t1_1 t1b_1 t2_1 t2b_1 sh_2 shb_2 t1_2 t1b_2 t2_2 t2b_2 sh_3 shb_3 t1_3 t1b_3 t2_3 t2b_3 )

save i(Vdd) v(out) v(vdd) v(in0) v(in1) v(in2) v(in3) v(at) v(end) v(en)
+ v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
+ v(xdut.m0) v(xdut.m1) v(xdut.m2) v(xdut.m3)
foreach line $lines
    save v(xdut.{$line})
end
set window = 1e-6

foreach node x0 x1 x2 x3
    stop when v(xdut.{$node}) < -0.3
    stop when v(xdut.{$node}) > 2.3
end

* ngspice's own step first. A run whose X leaves the rails has reached
* the negative body of a series resistor, and is run again with Gear
* steps of at most 2 ns, which the sizing study found to hold.
set solved = 0
foreach form 1 2
    if $solved eq 0
        destroy all
        option noopiter=1
        option gminsteps=1
        option srcsteps=1
        if $form eq 2
            option method=gear
        end
        op
        let bound = v(end)
        set bound = $&bound
        let runaway = 1e30
        let runaway = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
        if runaway lt 1e-3
            if $form eq 1
                tran 1n $bound
            else
                tran 1n $bound 0 2n
            end

            * held to the rails throughout, and to 0.1 V at the edge and at the end
            let rail = v(vdd)[0] + 0.3
            let outside = vecmax((v(xdut.x0) lt -0.3) + (v(xdut.x0) gt rail) + (v(xdut.x1) lt -0.3) + (v(xdut.x1) gt rail) + (v(xdut.x2) lt -0.3) + (v(xdut.x2) gt rail) + (v(xdut.x3) lt -0.3) + (v(xdut.x3) gt rail))
            let drift = 1e30
            let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
            let points = length(time)
            let reached = time[points - 1]
            let start = v(at)[0]
            meas tran at_edge find drift at=$&start
            let at_end = drift[points - 1]
            if reached lt 0.999 * $bound
                echo "note: form $form stopped at $&reached s with X outside the rails"
            else
                if outside eq 0
                    if at_edge lt 0.1
                        if at_end lt 0.1
                            set solved = 1
                            set used = $form
                        end
                    end
                end
            end
        end
        if $solved eq 0
            echo "note: form $form left a resistor out of range, retrying"
        end
    end
end
if $solved eq 0
    echo "error: no form kept the resistors in range"
    quit 1
end
echo "qinj_edge_form = $used"

* M nodes and sequencer lines present
foreach node m0 m1 m2 m3 $lines
    let points = 0
    let points = length(v(xdut.{$node}))
    if points eq 0
        echo "error: amux4 has no node $node"
        quit 1
    end
end

* A channel closed before the edge must drive OUT to its input by then
let start = v(at)[0]
meas tran ready find v(out) at=$&start
meas tran wanted find v(in0) at=$&start
meas tran closed find v(en) at=$&start
if closed gt v(vdd)[0] / 2
    if abs(ready - wanted) gt 1e-3
        echo "error: OUT stands $&ready V against the input's $&wanted V at the edge"
        quit 1
    end
end

* last crossing of VDD/2 by any sequencer line after the edge
let half = v(vdd)[0] / 2
let points = length(time)
let bound = time[points - 1]
let last = start
let inside = (time ge start) * (time le bound)
foreach line $lines
    let trace = v(xdut.{$line})
    let settled = trace[points - 1]
    let away = ((trace - half) * (settled - half)) lt 0
    let crossed = vecmax(away * inside * time)
    if crossed gt last
        let last = crossed
    end
end

* The decoder holds every sequencer idle while EN is low, so an address
* change with EN low moves no line and its window runs from the edge.
let active = (closed gt half) + (v(en)[points - 1] gt half)
if last le start
    if active gt 0
        echo "error: no sequencer line moved after the edge"
        quit 1
    end
end
let closing = last + $window
if closing gt bound
    echo "error: a line switches at $&last s, too late for the window"
    quit 1
end

let excursion = abs(v(out) - ready) * (time ge start) * (time le closing)
let charge = vecmax(excursion) * 10p * 1e15
echo "charge_fc = $&charge"

* M's extremes and the supply at the end
let span = (time ge start) * (time le closing)
let low = 1e3
let high = -1e3
foreach node m0 m1 m2 m3
    let trace = v(xdut.{$node})
    let lowest = vecmin(trace * span + 1e3 * (1 - span))
    let highest = vecmax(trace * span - 1e3 * (1 - span))
    if lowest lt low
        let low = lowest
    end
    if highest gt high
        let high = highest
    end
end
echo "m_low_v = $&low"
echo "m_high_v = $&high"

* Trapezoidal steps leave i(Vdd) alternating by microamps from point to
* point, so the supply is averaged over the last microsecond.
let settle = bound - 1u
meas tran settled_idd avg i(Vdd) from=$&settle to=$&bound
let supply = -settled_idd * 1e9
echo "end_idd_na = $&supply"
.endc

.end
