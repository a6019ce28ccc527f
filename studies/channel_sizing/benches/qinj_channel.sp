* qinj_channel.sp: charge injected into 10 pF by one switched-body channel
*----------------------------------------------------------------------
* Ideal ramped lines close the channel in the body order (shunt off,
* TG1 on, TG2 on, rails off, node switches on) and open it in reverse,
* with IN at 0, VDD/2 and VDD. Each stage starts 10 ns after the one
* before it has finished.
*
* The charge of an edge is 10 pF times the largest excursion of OUT, of
* either sign, from its level at the edge, until 1 us after the last
* line has finished its swing. OUT is precharged to IN before the
* closing edge.
*----------------------------------------------------------------------

.param vdd     = 1.8
.param lead    = 100n
.param opening = 5u
.param gap     = 10n

* Ramps as 10 to 90 % times. TG2's are those of the study's drivers at
* tt (edges.sp). TG1's and the body lines' come from transients of the
* study's drivers into the channel's gates and the body loads at tt. The
* shunt's lines move while TG1 and TG2 are both open.
.param shunt     = 1n
.param t1_close  = 36.4n
.param t1b_close = 7.2n
.param t1_open   = 9.8n
.param t1b_open  = 18.1n
.param t2_close  = 147.5n
.param t2b_close = 149.9n
.param t2_open   = 135.1n
.param t2b_open  = 157.6n
.param body_rise = 590n
.param body_fall = 360n

* full linear ramps
.param r_shunt     = {shunt / 0.8}
.param r_t1_close  = {t1_close / 0.8}
.param r_t1b_close = {t1b_close / 0.8}
.param r_t1_open   = {t1_open / 0.8}
.param r_t1b_open  = {t1b_open / 0.8}
.param r_t2_close  = {t2_close / 0.8}
.param r_t2b_close = {t2b_close / 0.8}
.param r_t2_open   = {t2_open / 0.8}
.param r_t2b_open  = {t2b_open / 0.8}
.param r_rise      = {body_rise / 0.8}
.param r_fall      = {body_fall / 0.8}
.param r_body      = {max(r_rise, r_fall)}

* stage starts
.param c_shunt   = {lead}
.param c_tg1     = {c_shunt + r_shunt + gap}
.param c_tg2     = {c_tg1 + max(r_t1_close, r_t1b_close) + gap}
.param c_rails   = {c_tg2 + max(r_t2_close, r_t2b_close) + gap}
.param c_channel = {c_rails + r_body + gap}
.param o_channel = {opening}
.param o_rails   = {o_channel + r_body + gap}
.param o_tg2     = {o_rails + r_body + gap}
.param o_tg1     = {o_tg2 + max(r_t2_open, r_t2b_open) + gap}
.param o_shunt   = {o_tg1 + max(r_t1_open, r_t1b_open) + gap}

Xdut in m out t1 t1b sh shb t2 t2b br brb bc bcb vdd vss channel_switched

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

* lines, each high while its stage is on or its antiphase
Vshb   shb  0 PWL(0 0      {c_shunt} 0      {c_shunt+r_shunt} {vdd}
+                  {o_shunt} {vdd}  {o_shunt+r_shunt} 0)
Vsh    sh   0 PWL(0 {vdd}  {c_shunt} {vdd}  {c_shunt+r_shunt} 0
+                  {o_shunt} 0      {o_shunt+r_shunt} {vdd})
Vt1    t1   0 PWL(0 0      {c_tg1} 0        {c_tg1+r_t1_close} {vdd}
+                  {o_tg1} {vdd}    {o_tg1+r_t1_open} 0)
Vt1b   t1b  0 PWL(0 {vdd}  {c_tg1} {vdd}    {c_tg1+r_t1b_close} 0
+                  {o_tg1} 0        {o_tg1+r_t1b_open} {vdd})
Vt2    t2   0 PWL(0 0      {c_tg2} 0        {c_tg2+r_t2_close} {vdd}
+                  {o_tg2} {vdd}    {o_tg2+r_t2_open} 0)
Vt2b   t2b  0 PWL(0 {vdd}  {c_tg2} {vdd}    {c_tg2+r_t2b_close} 0
+                  {o_tg2} 0        {o_tg2+r_t2b_open} {vdd})
Vbrb   brb  0 PWL(0 0      {c_rails} 0      {c_rails+r_rise} {vdd}
+                  {o_rails} {vdd}  {o_rails+r_fall} 0)
Vbr    br   0 PWL(0 {vdd}  {c_rails} {vdd}  {c_rails+r_fall} 0
+                  {o_rails} 0      {o_rails+r_rise} {vdd})
Vbc    bc   0 PWL(0 0      {c_channel} 0    {c_channel+r_rise} {vdd}
+                  {o_channel} {vdd} {o_channel+r_fall} 0)
Vbcb   bcb  0 PWL(0 {vdd}  {c_channel} {vdd} {c_channel+r_fall} 0
+                  {o_channel} 0    {o_channel+r_rise} {vdd})

.control
set lines = ( sh shb t1 t1b t2 t2b br brb bc bcb )
save v(out) v(vdd) v(in) v(xdut.x)
foreach line $lines
    save v({$line})
end

* edge starts and run length, kept equal to the parameters above
set lead = 100e-9
set opening = 5e-6
set stop = 10e-6
set window = 1e-6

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
                tran 1n $stop 0 10n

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
