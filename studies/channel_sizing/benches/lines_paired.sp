* lines_paired.sp: charge of one switched channel with paired RC TG2 lines
*----------------------------------------------------------------------
* TG1's and TG2's lines come from inverters through resistors. Each TG2
* device and its antiphase dummy of the same type have lines of their
* own (T2 and T2BD for the NMOS pair, T2B and T2D for the PMOS pair),
* with resistors in the inverse ratio of their gate widths and no fixed
* capacitor, so that the two loads of a pair track each other at every
* input level. The shunt and body lines are ideal ramps
* as in qinj_channel.sp, and each stage is requested by an ideal step.
* The charge is measured as there. For each edge the deck also prints
* the TG2 lines' 10 to 90 % times, M's lowest and highest value, and
* the TG1 edge's share: OUT's move from TG1's request to the next
* stage's request, times 10 pF.
*----------------------------------------------------------------------

.param vdd     = 1.8
.param lead    = 100n
.param opening = 6u
.param gap     = 10n
.param stage   = 1200n

* line resistor lengths (res_xhigh_po, 0.35 um wide), um, and the TG2
* devices' widths over their dummies'
.param r_t1    = 10
.param r_n     = 100
.param r_p     = 65
.param share_n = {98 / 44.1}
.param share_p = {154 / 44.1}

* ideal ramps of the shunt and body lines, 10 to 90 % times
.param shunt     = 1n
.param body_rise = 590n
.param body_fall = 360n
.param r_shunt   = {shunt / 0.8}
.param r_rise    = {body_rise / 0.8}
.param r_fall    = {body_fall / 0.8}
.param r_body    = {max(r_rise, r_fall)}

* stage requests
.param c_shunt   = {lead}
.param c_tg1     = {c_shunt + r_shunt + gap}
.param c_tg2     = {c_tg1 + stage}
.param c_rails   = {c_tg2 + stage}
.param c_channel = {c_rails + r_body + gap}
.param o_channel = {opening}
.param o_rails   = {o_channel + r_body + gap}
.param o_tg2     = {o_rails + r_body + gap}
.param o_tg1     = {o_tg2 + stage}
.param o_shunt   = {o_tg1 + stage}

Xdut in m out t1 t1b sh shb t2 t2b br brb bc bcb t2d t2bd vdd vss channel_switched

* supplies
Vdd    vdd  0 {vdd}
Vss    vss  0 0

* input and load
Vlevel level 0 0
Bin    in   0 V = V(level) * V(vdd)
Cload  out  0 10p

* Precharge switch, open by 50 ns before the closing edge. Its 100 ohm
* damps the ringing that a smaller resistance shows under trapezoidal
* integration into 10 pF.
Bpre   pre  0 V = V(level) * V(vdd)
Spre   out  pre charge 0 precharge
.model precharge sw vt=0.5 vh=0 ron=100 roff=1e15
Vcharge charge 0 PWL(0 1 {lead-50n} 1 {lead-50n+1n} 0)

* line driver: an inverter into the line through a resistor
.subckt ramp A Y VDD VSS length=10
Xwp  d   A   VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.5
Xwn  d   A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
Xr   d   Y   VSS sky130_fd_pr__res_xhigh_po_0p35 l={length}
.ends ramp

* stage requests, high while the stage is on
Vrq1   rq1  0 PWL(0 0 {c_tg1} 0 {c_tg1+1n} {vdd} {o_tg1} {vdd} {o_tg1+1n} 0)
Vrq1b  rq1b 0 PWL(0 {vdd} {c_tg1} {vdd} {c_tg1+1n} 0 {o_tg1} 0 {o_tg1+1n} {vdd})
Vrq2   rq2  0 PWL(0 0 {c_tg2} 0 {c_tg2+1n} {vdd} {o_tg2} {vdd} {o_tg2+1n} 0)
Vrq2b  rq2b 0 PWL(0 {vdd} {c_tg2} {vdd} {c_tg2+1n} 0 {o_tg2} 0 {o_tg2+1n} {vdd})

* TG1 and TG2 lines
Xt1    rq1b t1  vdd vss ramp length={r_t1}
Xt1b   rq1  t1b vdd vss ramp length={r_t1}
Xt2    rq2b t2   vdd vss ramp length={r_n}
Xt2bd  rq2  t2bd vdd vss ramp length={r_n * share_n}
Xt2b   rq2  t2b  vdd vss ramp length={r_p}
Xt2d   rq2b t2d  vdd vss ramp length={r_p * share_p}

* ideal shunt and body lines
Vshb   shb  0 PWL(0 0      {c_shunt} 0      {c_shunt+r_shunt} {vdd}
+                  {o_shunt} {vdd}  {o_shunt+r_shunt} 0)
Vsh    sh   0 PWL(0 {vdd}  {c_shunt} {vdd}  {c_shunt+r_shunt} 0
+                  {o_shunt} 0      {o_shunt+r_shunt} {vdd})
Vbrb   brb  0 PWL(0 0      {c_rails} 0      {c_rails+r_rise} {vdd}
+                  {o_rails} {vdd}  {o_rails+r_fall} 0)
Vbr    br   0 PWL(0 {vdd}  {c_rails} {vdd}  {c_rails+r_fall} 0
+                  {o_rails} 0      {o_rails+r_rise} {vdd})
Vbc    bc   0 PWL(0 0      {c_channel} 0    {c_channel+r_rise} {vdd}
+                  {o_channel} {vdd} {o_channel+r_fall} 0)
Vbcb   bcb  0 PWL(0 {vdd}  {c_channel} {vdd} {c_channel+r_fall} 0
+                  {o_channel} 0    {o_channel+r_rise} {vdd})

.control
set lines = ( sh shb t1 t1b t2 t2b t2d t2bd br brb bc bcb )
save v(out) v(vdd) v(in) v(xdut.x) v(m) v(rq1) v(rq2)
foreach line $lines
    save v({$line})
end

* edge starts and run length, kept equal to the parameters above. The
* stage requests are read from the request sources of each run.
set lead = 100e-9
set opening = 6e-6
set stop = 13e-6
set window = 1e-6
let run_to = $stop + 10e-9
set run_to = $&run_to

set worst = 0
set fits = 1
foreach percent 0 50 100
    let level = $percent / 100
    alter Vlevel dc = $&level

    * The kit's res_xhigh_po body turns negative beyond about 7 V across
    * it, so source stepping in 20 steps, direct Newton, gmin stepping
    * and source stepping in 200 steps are tried in turn until the
    * resistor carries no more than 0.1 V, first at the operating point
    * and then over the whole run.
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
            let runaway = abs(v(xdut.x) - v(in))
            if runaway lt 0.1
                tran 1n $run_to 0 10n

                * Closing switches draw real current through the
                * resistor, so the run is held to the rails throughout
                * and to 0.1 V at the end of each edge's slot.
                let rail = v(vdd)[0] + 0.3
                let outside = vecmax((v(xdut.x) lt -0.3) + (v(xdut.x) gt rail))
                let drift = 1e30
                let drift = abs(v(xdut.x) - v(in))
                meas tran settled_close find drift at=$opening
                meas tran settled_open find drift at=$stop
                let runaway = settled_close
                if settled_open gt runaway
                    let runaway = settled_open
                end
                if outside eq 0
                    if runaway lt 0.1
                        set solved = 1
                    end
                end
            end
            if $solved eq 0
                echo "note: solver $solver left the resistor at $&runaway V, retrying"
            end
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
    end
    if $solved eq 0
        echo "error: no solver kept the resistor in range at level $percent %"
        quit 1
    end

    foreach closing 1 0
        if $closing eq 1
            set edge = close
            let start = $lead
            let bound = $opening
        else
            set edge = open
            let start = $opening
            let bound = $stop
        end

        * last moment any line is more than 1 % of VDD from where it settles
        let last = start
        let inside = (time ge start) * (time le bound)
        foreach line $lines
            let trace = v({$line})
            meas tran settled find v({$line}) at=$&bound
            let away = abs(trace - settled) gt 0.01 * v(vdd)[0]
            let finished = vecmax(away * inside * time)
            if finished gt last
                let last = finished
            end
        end

        let until = last + $window
        if until gt bound
            echo "error: the $edge edge has a line moving at $&last s, too late for its window"
            set fits = 0
        end

        * TG2 ramps, M's extreme value and the TG1 edge's share, each
        * set to a marker first, because a measure that finds nothing
        * keeps the value of the edge before
        let low = 0.1 * v(vdd)[0]
        let high = 0.9 * v(vdd)[0]
        let least = 0.01 * v(vdd)[0]
        let most = 0.99 * v(vdd)[0]
        let ramp_t2 = -1
        let ramp_t2b = -1
        let tg1_start = -1
        let tg1_end = -1
        let m_low = 1e30
        let m_high = -1e30
        if $closing eq 1
            meas tran ramp_t2 trig v(t2) val=$&low rise=1 targ v(t2) val=$&high rise=1
            meas tran ramp_t2b trig v(t2b) val=$&high fall=1 targ v(t2b) val=$&low fall=1
            meas tran tg1_start when v(rq1)=$&least rise=1
            meas tran tg1_end when v(rq2)=$&least rise=1
        else
            meas tran ramp_t2 trig v(t2) val=$&high fall=1 targ v(t2) val=$&low fall=1
            meas tran ramp_t2b trig v(t2b) val=$&low rise=1 targ v(t2b) val=$&high rise=1
            meas tran tg1_start when v(rq1)=$&most fall=1
            meas tran tg1_end when v(shb)=$&most fall=1
        end
        meas tran m_low min v(m) from=$&start to=$&until
        meas tran m_high max v(m) from=$&start to=$&until
        let read = (ramp_t2 gt 0) * (ramp_t2b gt 0) * (tg1_start gt start) * (tg1_end gt tg1_start)
        let read = read * (tg1_end lt until) * (m_low lt 1e29) * (m_high gt -1e29)
        if read eq 0
            echo "error: the $edge edge at level $percent % lacks a ramp, a stage request or M's extreme"
            set fits = 0
        end
        meas tran tg1_from find v(out) at=$&tg1_start
        meas tran tg1_to find v(out) at=$&tg1_end
        let ramp_t2_ns = ramp_t2 * 1e9
        let ramp_t2b_ns = ramp_t2b * 1e9
        let tg1_fc = abs(tg1_to - tg1_from) * 10p * 1e15
        echo "ramp_t2_{$edge}_level{$percent}_ns = $&ramp_t2_ns"
        echo "ramp_t2b_{$edge}_level{$percent}_ns = $&ramp_t2b_ns"
        echo "m_low_{$edge}_level{$percent}_v = $&m_low"
        echo "m_high_{$edge}_level{$percent}_v = $&m_high"
        echo "tg1_{$edge}_level{$percent}_fc = $&tg1_fc"

        meas tran before find v(out) at=$&start
        let excursion = abs(v(out) - before) * (time ge start) * (time le until)
        let charge = vecmax(excursion) * 10p * 1e15
        set charge = $&charge
        echo "charge_{$edge}_level{$percent}_fc = $charge"
        if $charge gt $worst
            set worst = $charge
        end
    end
end

if $fits eq 1
    echo "charge_fc = $worst"
else
    quit 1
end
.endc

.end
