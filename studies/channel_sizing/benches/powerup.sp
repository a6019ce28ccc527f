* powerup.sp: amux4 sequencer lines and switches while VDD ramps up
*----------------------------------------------------------------------
* VDD ramps from 0 to its corner value over 10 us and stays there for
* 20 us, once with EN low and once with EN high at address 0. The inputs
* sit at 0.2, 0.4, 0.6 and 0.8 of the ramping VDD and OUT carries 10 pF.
*
* A line settles at the last moment it lies more than 2 % of VDD from
* its value at the end of the run, counted from the start of the ramp.
* A channel conducts while TG1 and TG2 are both on, and it may do so
* only with EN high, at address 0 and while its own shunt is off. Each
* channel's closest approach to conducting where it must not is printed
* as a margin in percent of VDD with its moment, and conducts_enlow or
* conducts_enhigh reads 1 when a margin went positive, which fails the
* run.
*----------------------------------------------------------------------

.param vdd  = 1.8
.param ramp = 10u

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select
Vdd    vdd   0 PWL(0 0 {ramp} {vdd})
Vss    vss   0 0
Vbiten biten 0 0
Ben    en    0 V = V(biten) * V(vdd)
Vs0    s0    0 0
Vs1    s1    0 0

* inputs and load
Bin0   in0   0 V = 0.2 * V(vdd)
Bin1   in1   0 V = 0.4 * V(vdd)
Bin2   in2   0 V = 0.6 * V(vdd)
Bin3   in3   0 V = 0.8 * V(vdd)
Cload  out   0 10p

.control

* run length, 20 us past the ramp
set stop = 30e-6

* sequencer lines of each channel
set stages = ( sh shb t1 t1b t2 t2b brb br bc bcb )

save v(vdd) v(out) v(in0) v(in1) v(in2) v(in3)
+ v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3)
foreach channel 0 1 2 3
    foreach stage $stages
        save v(xdut.{$stage}_{$channel})
    end
end

* Every source is at 0 V at the start, where the block has only the
* trivial operating point, so the runaway of the res_xhigh_po body
* cannot arise and the run needs no uic. The rail check below still
* catches a solution that wanders off during the ramp.
option noopiter=1
option gminsteps=1
option srcsteps=1

set failed = 0
foreach enable 0 1
    if $enable eq 0
        set case = enlow
    else
        set case = enhigh
    end
    alter Vbiten dc = $enable
    tran 5n $stop 0 5n

    let supply = v(vdd)[length(v(vdd)) - 1]
    let half = v(vdd) / 2
    let band = 0.02 * supply

    * series resistors
    let rail = v(vdd) + 0.3
    let outside = 1
    let outside = vecmax((v(xdut.x0) lt -0.3) + (v(xdut.x0) gt rail) + (v(xdut.x1) lt -0.3) + (v(xdut.x1) gt rail) + (v(xdut.x2) lt -0.3) + (v(xdut.x2) gt rail) + (v(xdut.x3) lt -0.3) + (v(xdut.x3) gt rail))
    let drop = 1e30
    let drop = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
    let drop = drop[length(drop) - 1]
    if outside gt 0
        echo "error: with $case a channel node leaves the rails, a false solution"
        quit 1
    end
    if drop gt 0.1
        echo "error: with $case the series resistors carry $&drop V at the end of the run"
        quit 1
    end

    * settle times
    let latest = 0
    set last_line = none
    foreach channel 0 1 2 3
        foreach stage $stages
            set line = {$stage}_{$channel}
            let trace = 0
            let trace = v(xdut.{$line})
            if length(trace) lt 2
                echo "error: line $line is not in the netlist"
                quit 1
            end
            let final = trace[length(trace) - 1]
            let settle = vecmax((abs(trace - final) gt band) * time) * 1e6
            echo "settle_{$line}_{$case}_us = $&settle"
            if settle gt latest
                let latest = settle
                set last_line = $line
            end
        end
    end
    echo "settle_{$case}_us = $&latest"
    echo "note: with $case line $last_line settles last"
    if latest gt $stop * 1e6 - 5
        echo "error: with $case line $last_line still moves within 5 us of the end of the run"
        set failed = 1
    end

    * TG1 is on while T1 is above VDD/2 or T1B below it, TG2 likewise,
    * against the ramping VDD, because either device passes any input
    * level. The margin of a channel is the smaller of its two stages'
    * distances past VDD/2, in percent of VDD and positive when both are
    * on. The comparisons start once VDD reaches 0.1 V, because at VDD = 0
    * every line sits at 0 V and they would only read rounding.
    let judged = v(vdd) ge 0.1
    let scale = max(v(vdd), 0.1) / 100
    let conducts = 0
    let first = 1e30
    foreach channel 0 1 2 3
        let tg1 = max(v(xdut.t1_{$channel}) - half, half - v(xdut.t1b_{$channel}))
        let tg2 = max(v(xdut.t2_{$channel}) - half, half - v(xdut.t2b_{$channel}))
        let margin = min(tg1, tg2) / scale

        * channel 0 may conduct with EN high once its shunt is off
        let barred = judged
        if $enable eq 1
            if $channel eq 0
                let barred = judged * (1 - (v(xdut.sh_0) lt half) * (v(xdut.shb_0) gt half))
            end
        end

        let watched = barred * margin - (1 - barred) * 100
        let worst = vecmax(watched)
        let moment = vecmin((watched ge worst) * time + (watched lt worst) * 1) * 1e6
        echo "overlap_ch{$channel}_{$case}_pct = $&worst"
        echo "overlap_ch{$channel}_{$case}_us = $&moment"
        if worst gt 0
            let conducts = 1
            let onset = vecmin((watched gt 0) * time + (watched le 0) * 1) * 1e6
            echo "error: with $case channel $channel conducts from $&onset us, by $&worst % of VDD at $&moment us"
            if onset lt first
                let first = onset
            end
        end
    end
    echo "conducts_{$case} = $&conducts"
    if conducts gt 0
        echo "conducts_{$case}_first_us = $&first"
        set failed = 1
    end

    * OUT at the end
    let out_final = v(out)[length(v(out)) - 1]
    echo "out_{$case}_v = $&out_final"
    if $enable eq 1
        let offset = (out_final - v(in0)[length(v(in0)) - 1]) * 1000
        echo "out_offset_{$case}_mv = $&offset"
        if abs(offset) gt 20
            echo "error: with EN high OUT ends $&offset mV from IN0"
            set failed = 1
        end
    end

    destroy all
end

if $failed eq 1
    quit 1
end
.endc

.end
