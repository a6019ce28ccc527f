* qinj.sp: charge injected into 10 pF by every select edge, amux4
*----------------------------------------------------------------------
* One select line toggles in each slot, along a walk that takes every
* edge of S0, S1 and EN from every state: the eight address changes
* with EN high, the eight with EN low, and EN rising and falling at each
* address. Three slots follow the walk: EN high at address 0 for less
* than the closing sequence, EN rising again to close channel 0, and S0
* high with EN high until the new channel's TG2 is mid-ramp. All inputs
* sit at one level from ideal sources, and the walk is run at 0, VDD/2
* and VDD.
*
* The charge of an edge is 10 pF times the largest excursion of OUT, of
* either sign, from its level at the edge, until 1 us after the last
* sequencer line has crossed VDD/2. OUT is precharged to the input
* before every edge that closes a channel from EN low. The lowest and
* highest voltage of the four channel middles (M) in the same window
* are printed beside the charge.
*----------------------------------------------------------------------

.param vdd  = 1.8
.param slot = 1.25u
.param lead = 100n
.param edge = 1n

* S0 high time in slot 27, seconds, mid-ramp of the new TG2 at tt
.param during = 14n
* EN high time in slot 25, seconds, between TG1 and TG2 closing at tt
.param pulse  = 10n

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies
Vdd    vdd  0 {vdd}
Vss    vss  0 0

* inputs and load
Vlevel level 0 0
Bin0   in0  0 V = V(level) * V(vdd)
Bin1   in1  0 V = V(level) * V(vdd)
Bin2   in2  0 V = V(level) * V(vdd)
Bin3   in3  0 V = V(level) * V(vdd)
Cload  out  0 10p

* Each pad's series resistor is bypassed by 1 S at the operating point,
* falling smoothly to nothing by 30 ns. The kit's res_xhigh_po body
* turns negative past about 7 V across it, and without the bypass the
* solvers can settle with X far outside the rails. ngspice names the
* block's nets by the instance path, so the bypass reaches X from here.
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 PWL(0 1 10n 1 30n 0)

* Precharge switch, open by 50 ns before each closing edge. Its 100 ohm
* damps the ringing that a smaller resistance shows under trapezoidal
* integration into 10 pF.
Bpre   pre  0 V = V(level) * V(vdd)
Spre   out  pre charge 0 precharge
.model precharge sw vt=0.5 vh=0 ron=100 roff=1e15
Vcharge charge 0 PWL(
+ 0                  1  {50n}              1  {50n+edge}         0
+ {11*slot}          0  {11*slot+edge}     1  {11*slot+50n}      1  {11*slot+50n+edge} 0
+ {14*slot}          0  {14*slot+edge}     1  {14*slot+50n}      1  {14*slot+50n+edge} 0
+ {17*slot}          0  {17*slot+edge}     1  {17*slot+50n}      1  {17*slot+50n+edge} 0
+ {24*slot}          0  {24*slot+edge}     1  {24*slot+50n}      1  {24*slot+50n+edge} 0
+ {25*slot}          0  {25*slot+edge}     1  {25*slot+50n}      1  {25*slot+50n+edge} 0 )

* select lines, one edge a slot
Ven    en   0 PWL(
+ 0                  0
+ {0*slot+lead}      0  {0*slot+lead+edge}  {vdd}
+ {9*slot+lead}  {vdd}  {9*slot+lead+edge}  0
+ {11*slot+lead}     0  {11*slot+lead+edge} {vdd}
+ {12*slot+lead} {vdd}  {12*slot+lead+edge} 0
+ {14*slot+lead}     0  {14*slot+lead+edge} {vdd}
+ {15*slot+lead} {vdd}  {15*slot+lead+edge} 0
+ {17*slot+lead}     0  {17*slot+lead+edge} {vdd}
+ {18*slot+lead} {vdd}  {18*slot+lead+edge} 0
+ {24*slot+lead}     0  {24*slot+lead+edge} {vdd}
+ {24*slot+lead+pulse} {vdd} {24*slot+lead+pulse+edge} 0
+ {25*slot+lead}     0  {25*slot+lead+edge} {vdd} )
Vs0    s0   0 PWL(
+ 0                  0
+ {1*slot+lead}      0  {1*slot+lead+edge}  {vdd}
+ {3*slot+lead}  {vdd}  {3*slot+lead+edge}  0
+ {6*slot+lead}      0  {6*slot+lead+edge}  {vdd}
+ {8*slot+lead}  {vdd}  {8*slot+lead+edge}  0
+ {10*slot+lead}     0  {10*slot+lead+edge} {vdd}
+ {16*slot+lead} {vdd}  {16*slot+lead+edge} 0
+ {21*slot+lead}     0  {21*slot+lead+edge} {vdd}
+ {23*slot+lead} {vdd}  {23*slot+lead+edge} 0
+ {26*slot+lead}     0  {26*slot+lead+edge} {vdd}
+ {26*slot+lead+during} {vdd} {26*slot+lead+during+edge} 0 )
Vs1    s1   0 PWL(
+ 0                  0
+ {2*slot+lead}      0  {2*slot+lead+edge}  {vdd}
+ {4*slot+lead}  {vdd}  {4*slot+lead+edge}  0
+ {5*slot+lead}      0  {5*slot+lead+edge}  {vdd}
+ {7*slot+lead}  {vdd}  {7*slot+lead+edge}  0
+ {13*slot+lead}     0  {13*slot+lead+edge} {vdd}
+ {19*slot+lead} {vdd}  {19*slot+lead+edge} 0
+ {20*slot+lead}     0  {20*slot+lead+edge} {vdd}
+ {22*slot+lead} {vdd}  {22*slot+lead+edge} 0 )

.control
* sequencer lines that bound each window
set lines = ( sh_0 shb_0 t1_0 t1b_0 t2_0 t2b_0 sh_1 shb_1 t1_1 t1b_1 t2_1 t2b_1 sh_2 shb_2 t1_2 t1b_2 t2_2 t2b_2 sh_3 shb_3 t1_3 t1b_3 t2_3 t2b_3 )

save i(Vdd) v(out) v(vdd) v(in0) v(in1) v(in2) v(in3)
+ v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
+ v(xdut.m0) v(xdut.m1) v(xdut.m2) v(xdut.m3)
foreach line $lines
    save v(xdut.{$line})
end

* slot timing, kept equal to the parameters above
set slot = 1.25e-6
set lead = 100e-9
set window = 1e-6

* CI runs the first ten slots: EN rising and falling at address 0 and
* the eight address changes with EN high. make characterise runs all 27.
set slots = 10
let stop = $slots * $slot + $lead
set stop = $&stop

* edge of each slot: select line, direction, address before, EN before
set edges = ( en_rise_from0 s0_rise_from0_en1 s1_rise_from1_en1 s0_fall_from3_en1 s1_fall_from2_en1 s1_rise_from0_en1 s0_rise_from2_en1 s1_fall_from3_en1 s0_fall_from1_en1 en_fall_from0 s0_rise_from0_en0 en_rise_from1 en_fall_from1 s1_rise_from1_en0 en_rise_from3 en_fall_from3 s0_fall_from3_en0 en_rise_from2 en_fall_from2 s1_fall_from2_en0 s1_rise_from0_en0 s0_rise_from2_en0 s1_fall_from3_en0 s0_fall_from1_en0 en_pulse_from0 en_rise_from0_after_pulse s0_pulse_from0_en1 )

* A run whose X leaves the rails has reached the negative body of a
* series resistor, so it is stopped there and the next solver tried.
foreach node x0 x1 x2 x3
    stop when v(xdut.{$node}) < -0.3
    stop when v(xdut.{$node}) > 2.3
end

set worst = 0
set fits = 1
foreach percent 0 50 100
    let level = $percent / 100
    alter Vlevel dc = $&level

    * Source stepping in 20 steps, direct Newton, gmin stepping and
    * source stepping in 200 steps are tried in turn until no bypass
    * carries more than 1 mA at the operating point and no resistor more
    * than 0.1 V over the whole run.
    set solved = 0
    foreach solver 1 2 3 4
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
            if $solver eq 4
                option noopiter=1
                option gminsteps=0
                option srcsteps=200
            end
            op
            let runaway = 1e30
            let runaway = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
            if runaway lt 1e-3
                tran 1n $stop 0 10n

                * Closing switches draw real current through the resistors,
                * so the run is held to the rails throughout and to 0.1 V
                * at the end of every slot, when the lines have settled.
                let rail = v(vdd)[0] + 0.3
                let outside = vecmax((v(xdut.x0) lt -0.3) + (v(xdut.x0) gt rail) + (v(xdut.x1) lt -0.3) + (v(xdut.x1) gt rail) + (v(xdut.x2) lt -0.3) + (v(xdut.x2) gt rail) + (v(xdut.x3) lt -0.3) + (v(xdut.x3) gt rail))
                let drift = 1e30
                let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
                let points = length(time)
                let reached = time[points - 1]
                let runaway = 0
                if reached lt 0.999 * $stop
                    echo "note: solver $solver stopped at $&reached s with X outside the rails"
                    let outside = 1
                    let runaway = 1e30
                end
                foreach count 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
                    if $count le $slots
                        if outside eq 0
                            let settle_time = $count * $slot
                            meas tran settled_drift find drift at=$&settle_time
                            if settled_drift gt runaway
                                let runaway = settled_drift
                            end
                        end
                    end
                end
                if outside eq 0
                    if runaway lt 0.1
                        set solved = 1
                    end
                end
            end
            if $solved eq 0
                echo "note: solver $solver left a resistor at $&runaway V, retrying"
            end
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
    end
    if $solved eq 0
        echo "error: no solver kept the resistors in range"
        quit 1
    end

    * M nodes present
    foreach node m0 m1 m2 m3
        let points = 0
        let points = length(v(xdut.{$node}))
        if points eq 0
            echo "error: amux4 has no node $node"
            quit 1
        end
    end

    let half = v(vdd)[0] / 2
    set index = 0
    foreach name $edges
        if $index lt $slots
            let start = $index * $slot + $lead
            let bound = ($index + 1) * $slot

            * last crossing of VDD/2 by any sequencer line in the slot
            let last = start
            foreach line $lines
                let trace = v(xdut.{$line})
                meas tran settled find v(xdut.{$line}) at=$&bound
                let away = ((trace - half) * (settled - half)) lt 0
                let inside = (time ge start) * (time le bound)
                let crossed = vecmax(away * inside * time)
                if crossed gt last
                    let last = crossed
                end
            end

            let closing = last + $window
            if closing gt bound
                echo "error: slot $index ($name) has a line switching at $&last s, too late for its window"
                set fits = 0
            end

            meas tran before find v(out) at=$&start
            let excursion = abs(v(out) - before) * (time ge start) * (time le closing)
            let charge = vecmax(excursion) * 10p * 1e15
            set charge = $&charge
            echo "charge_{$name}_level{$percent}_fc = $charge"
            if $charge gt $worst
                set worst = $charge
            end

            * M extremes over the same window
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
            set low = $&low
            set high = $&high
            echo "m_low_{$name}_level{$percent}_v = $low"
            echo "m_high_{$name}_level{$percent}_v = $high"

            * Supply over the last microsecond of the slot, in the state that
            * the edge left. Trapezoidal steps ring i(Vdd) from point to
            * point by microamps, so a single point is not read.
            let from = bound - 1e-6
            meas tran settled_idd avg i(Vdd) from=$&from to=$&bound
            let supply = -settled_idd * 1e9
            set supply = $&supply
            echo "slot_idd_{$name}_level{$percent}_na = $supply"
        end
        let index = $index + 1
        set index = $&index
    end
end

if $fits eq 1
    echo "charge_fc = $worst"
else
    quit 1
end
.endc

.end
