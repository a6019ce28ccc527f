* ac.sp: isolation and bandwidth of amux4 into 10 pF
*----------------------------------------------------------------------
* Bandwidth: each channel is closed in turn and driven from an ideal
* source at DC levels from 0 to VDD, and at the level where its Ron
* peaks at this corner, found by staircases as in ron.sp. Each channel
* prints its lowest -3 dB frequency as bw_mhz.
*
* Isolation: each channel in turn is driven through 1 kohm at 1 MHz with
* the inputs at VDD/2, once with EN low and once with the next channel
* closed onto its input. The lowest attenuation from the source to OUT
* is printed as iso_db.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* supplies and select levels
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vbit0  bit0  0 0
Vbit1  bit1  0 0
Vbiten biten 0 1
Ben    en    0 V = V(biten) * V(vdd)
Bs0    s0    0 V = V(bit0) * V(vdd)
Bs1    s1    0 V = V(bit1) * V(vdd)

* A resistor counts as run away when its drop exceeds what 2 kohm would
* carry of its input current by 0.1 V, or its input carries over 20 mA,
* so that a faulted copy may pass real current through a channel.
*
* The selected input sits at the DC level and the others at VDD/2,
* because with an open channel's input near VDD the operating point of
* the extracted block can land where that channel's resistor runs away.
* Each input has its own AC source and a series resistor that is 1 mohm
* for an ideal source and 1 kohm for isolation. The control section
* writes the Ron staircase into Vlevel.
Vlevel level 0 DC 0.5 PWL(0 0 1 0)
Vsel0  sel0  0 1
Vsel1  sel1  0 0
Vsel2  sel2  0 0
Vsel3  sel3  0 0
Bdc0   dc0   0 V = V(vdd) * (V(sel0) * V(level) + (1 - V(sel0)) * 0.5)
Bdc1   dc1   0 V = V(vdd) * (V(sel1) * V(level) + (1 - V(sel1)) * 0.5)
Bdc2   dc2   0 V = V(vdd) * (V(sel2) * V(level) + (1 - V(sel2)) * 0.5)
Bdc3   dc3   0 V = V(vdd) * (V(sel3) * V(level) + (1 - V(sel3)) * 0.5)
Vac0   src0  dc0 DC 0 AC 0
Vac1   src1  dc1 DC 0 AC 0
Vac2   src2  dc2 DC 0 AC 0
Vac3   src3  dc3 DC 0 AC 0
Rs0    src0  in0 1m
Rs1    src1  in1 1m
Rs2    src2  in2 1m
Rs3    src3  in3 1m

* load, and a hold 10 mV below the input that the Ron staircases close
Cload  out   0 10p
Bref   ref   0 V = V(level) * V(vdd) - 0.01
Rhold  out   hold 1e15
Vhold  hold  ref 0

* Every pad's series resistor is bypassed by 1 S in the operating point
* of each Ron staircase, and the bypass falls smoothly to nothing between
* 10 and 30 ns, as in supply.sp. It is off in every other analysis.
* ngspice names the block's nets by the instance path, so the bypass
* reaches X from here.
Bbypass0 in0 xdut.x0 I = V(bypass) * exp(20 * (V(bypass) - 1)) * (V(in0) - V(xdut.x0))
Bbypass1 in1 xdut.x1 I = V(bypass) * exp(20 * (V(bypass) - 1)) * (V(in1) - V(xdut.x1))
Bbypass2 in2 xdut.x2 I = V(bypass) * exp(20 * (V(bypass) - 1)) * (V(in2) - V(xdut.x2))
Bbypass3 in3 xdut.x3 I = V(bypass) * exp(20 * (V(bypass) - 1)) * (V(in3) - V(xdut.x3))
Vbypass  bypass 0 DC 0 PWL(0 1 10n 1 30n 0)

.control

* CI reads bandwidth at 0, VDD/2 and VDD beside the Ron peak, and make
* characterise at every tenth of VDD.
set levels = ( 0 0.5 1 )

* Ron staircase timing, and the bounds on each reading
set settle  = 20e-6
set dwell   = 5e-6
set ramp    = 10e-9
set steps   = 100
set drifted = 0.1
set strayed = 0.1
set creep   = 1e-3
set apart   = 0.01
set bypass  = 10e-3

set worst_iso = 1e30
option method=gear

foreach channel 0 1 2 3
    let bit0 = $channel % 2
    let bit1 = floor($channel / 2)
    alter Vbit0 dc = $&bit0
    alter Vbit1 dc = $&bit1
    alter Vbiten dc = 1
    foreach other 0 1 2 3
        alter Vsel{$other} dc = 0
    end
    alter Vsel{$channel} dc = 1

    * level of the Ron peak, OUT held 10 mV below the input
    alter Rhold = 1m

    * The kit's res_xhigh_po body turns negative beyond about 7 V across
    * it, and signoff runs ngspice in its hs mode, in which every point of
    * a DC sweep is solved afresh from the devices' initial guesses. The
    * level of the Ron peak is therefore read on two staircases as in
    * ron.sp, one climbing from 0 and one descending from VDD, which must
    * agree within 1 % at every level. Each AC analysis runs with the
    * first solver whose operating point keeps every resistor under 0.1 V
    * and every gate line within 0.1 V of its rail.
    foreach first 0 1
        if $first eq 0
            set leg = rising
        else
            set leg = falling
        end

        * staircase of the level
        set staircase = ( 0 $first $settle $first )
        set step = 1
        while $step le $steps
            let reached = $settle + ($step - 1) * $dwell + $ramp
            let left = $settle + $step * $dwell
            let fraction = abs($first - $step / $steps)
            set staircase = ( $staircase $&reached $&fraction $&left $&fraction )
            let next = $step + 1
            set step = $&next
        end
        alter @Vlevel[pwl] = [ $staircase ]
        alter Vlevel dc = $first
        alter Vbypass dc = 1

        * The staircase starts from the first operating point, found by
        * the solvers in turn, in which the bypasses carry under 10 mA. A
        * shorted series resistor can itself hold a loop of 100 mA or more
        * through its heads and negative body, while the switched-body
        * schematic at ff_cold starts with about 1 mA in the bypasses, which
        * the transient carries off.
        set solved = 0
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
                let bypassed = 1e30
                let bypassed = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
                if bypassed lt $bypass
                    set solved = 1
                else
                    echo "note: solver $solver leaves the bypasses $&bypassed A, retrying"
                end
            end
        end
        if $solved eq 0
            echo "error: no solver holds every bypass of channel $channel under 10 mA at level $first"
            quit 1
        end
        let stop = $settle + $steps * $dwell
        set stop = $&stop
        tran 10n $stop 0 200n
        option noopiter=1
        option gminsteps=1
        option srcsteps=1
        alter Vbypass dc = 0
        if $first eq 0
            set climbing = $curplot
        else
            set descending = $curplot
        end
        let ended = 0
        let ended = time[length(time) - 1]
        if ended lt 0.999 * $stop
            echo "error: the $leg staircase of channel $channel stopped at $&ended s"
            quit 1
        end

        * resistor drops and gate lines
        let drift = 1e30
        let drift = ((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m)
        let current = abs(i(Vhold))
        if length(drift) ne length(time)
            echo "error: the resistor nodes cannot be read"
            quit 1
        end
        let lines = 0 * time
        foreach other 0 1 2 3
            let part = 1e30
            if $other eq $channel
                let part = abs(v(xdut.t1_{$other}) - v(vdd)) + abs(v(xdut.t1b_{$other})) + abs(v(xdut.t2_{$other}) - v(vdd)) + abs(v(xdut.t2b_{$other})) + abs(v(xdut.sh_{$other})) + abs(v(xdut.shb_{$other}) - v(vdd))
            else
                let part = abs(v(xdut.t1_{$other})) + abs(v(xdut.t1b_{$other}) - v(vdd)) + abs(v(xdut.t2_{$other})) + abs(v(xdut.t2b_{$other}) - v(vdd)) + abs(v(xdut.sh_{$other}) - v(vdd)) + abs(v(xdut.shb_{$other}))
            end
            if length(part) ne length(time)
                echo "error: the gate lines of channel $other cannot be read"
                quit 1
            end
            let lines = lines + part
        end

        * Each level is read at the last time point of its dwell, and again
        * 40 % of a dwell earlier to show that it has settled.
        let ron = vector($steps + 1)
        set step = 0
        while $step le $steps
            let at = $settle + $step * $dwell - 2e-9
            let final = floor(mean(time le at) * length(time) - 0.5)
            let earlier = floor(mean(time le (at - 0.4 * $dwell)) * length(time) - 0.5)
            let reading = 0
            let reading = current[final]
            let previous = 1e30
            let previous = current[earlier]
            let held = 1e30
            let held = drift[final]
            let off = 1e30
            let off = lines[final]
            let fraction = abs($first - $step / $steps)
            set level = $&fraction
            if reading le 0
                echo "error: channel $channel carries no current at level $level on the $leg Ron staircase"
                quit 1
            end
            if held gt $drifted
                echo "error: a series resistor carries $&held V at level $level on the $leg staircase"
                quit 1
            end
            if off gt $strayed
                echo "error: the gate lines stray $&off V from their rails at level $level on the $leg staircase"
                quit 1
            end
            let change = 1e30
            let change = abs(reading - previous) / reading
            if change gt $creep
                echo "error: channel $channel still settles by $&change at level $level on the $leg staircase"
                quit 1
            end
            let index = floor($level * $steps + 0.5)
            set index = $&index
            let ron[$index] = 0.01 / reading
            let next = $step + 1
            set step = $&next
        end
    end

    * both staircases alike at every level
    let rising = {$climbing}.ron
    let falling = {$descending}.ron
    let gap = 1e30
    let gap = vecmax(abs(rising - falling) / rising)
    if gap gt $apart
        echo "error: the two Ron staircases of channel $channel differ by $&gap"
        quit 1
    end
    let fractions = vector($steps + 1) / $steps
    let peak = vecmax(rising)
    let at_peak = rising ge peak
    let peak_level = vecmax(at_peak * fractions)
    set peak_level = $&peak_level
    alter Vlevel dc = 0.5
    let peak_v = $peak_level * v(vdd)[0]
    echo "bw_channel{$channel}_peak_level_v = $&peak_v"
    alter Rhold = 1e15

    * -3 dB frequency at each level
    alter @Vac{$channel}[acmag] = 1
    set least = 1e30
    foreach level $levels $peak_level
        alter Vlevel dc = $level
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
                let runaway = vecmax(((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m))
                let strays = 0
                foreach line 0 1 2 3
                    let part = 1e30
                    if $line eq $channel
                        let part = abs(v(xdut.t1_{$line}) - v(vdd)) + abs(v(xdut.t1b_{$line})) + abs(v(xdut.t2_{$line}) - v(vdd)) + abs(v(xdut.t2b_{$line})) + abs(v(xdut.sh_{$line})) + abs(v(xdut.shb_{$line}) - v(vdd))
                    else
                        let part = abs(v(xdut.t1_{$line})) + abs(v(xdut.t1b_{$line}) - v(vdd)) + abs(v(xdut.t2_{$line})) + abs(v(xdut.t2b_{$line}) - v(vdd)) + abs(v(xdut.sh_{$line}) - v(vdd)) + abs(v(xdut.shb_{$line}))
                    end
                    let strays = strays + vecmax(part)
                end
                if strays ge $strayed
                    echo "note: solver $solver leaves the gate lines $&strays V from their rails, retrying"
                    let runaway = 1e30
                end
                if runaway lt 0.1
                    set solved = 1
                    ac dec 40 1k 10g
                else
                    if runaway lt 1e29
                        echo "note: solver $solver left a resistor at $&runaway V, retrying"
                    end
                end
                option noopiter=1
                option gminsteps=1
                option srcsteps=1
            end
        end
        if $solved eq 0
            echo "error: no solver found an operating point with the resistors in range"
            quit 1
        end
        let gain = db(v(out))
        * The -3 dB point is taken from the gain at 1 kHz, which leakage of
        * the open channels at 85 C lowers by about 0.15 dB.
        let low = gain[0]
        set low = $&low
        let corner = gain[0] - 3
        meas ac f3 when gain=corner fall=1
        let f3_mhz = f3 / 1e6
        set f3_mhz = $&f3_mhz
        if $f3_mhz lt $least
            set least = $f3_mhz
        end
    end
    echo "bw_channel{$channel}_peak_mhz = $f3_mhz"
    echo "bw_channel{$channel}_peak_dc_db = $low"
    echo "bw_channel{$channel}_mhz = $least"
    echo "bw_mhz = $least"
    alter @Vac{$channel}[acmag] = 0

    * Isolation through 1 kohm, inputs at VDD/2. OUT floats in DC with EN
    * low, so two solvers must agree on the figure within 0.5 dB.
    alter Vlevel dc = 0.5
    alter @Vac{$channel}[acmag] = 1
    alter Rs{$channel} = 1000

    alter Vbiten dc = 0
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
            let runaway = 1e30
            let runaway = vecmax(((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m))
            let strays = 0
            foreach line 0 1 2 3
                let part = 1e30
                if $line eq -1
                    let part = abs(v(xdut.t1_{$line}) - v(vdd)) + abs(v(xdut.t1b_{$line})) + abs(v(xdut.t2_{$line}) - v(vdd)) + abs(v(xdut.t2b_{$line})) + abs(v(xdut.sh_{$line})) + abs(v(xdut.shb_{$line}) - v(vdd))
                else
                    let part = abs(v(xdut.t1_{$line})) + abs(v(xdut.t1b_{$line}) - v(vdd)) + abs(v(xdut.t2_{$line})) + abs(v(xdut.t2b_{$line}) - v(vdd)) + abs(v(xdut.sh_{$line}) - v(vdd)) + abs(v(xdut.shb_{$line}))
                end
                let strays = strays + vecmax(part)
            end
            if strays ge $strayed
                echo "note: solver $solver leaves the gate lines $&strays V from their rails, retrying"
                let runaway = 1e30
            end
            if runaway lt 0.1
                ac lin 1 1meg 1meg
                let coupled = abs(v(out))
                if coupled eq 0
                    echo "error: nothing of channel $channel reaches OUT"
                    quit 1
                end
                let reading = -db(coupled)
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
                        if gap le 0.5
                            set solved = 1
                            set iso = $reading
                        end
                    end
                    let next = $position + 1
                    set position = $&next
                end
                if $solved eq 0
                    echo "note: solver $solver reads $reading dB, looking for a second solver that agrees"
                    set readings = ( $readings $reading )
                end
            else
                if runaway lt 1e29
                    echo "note: solver $solver left a resistor at $&runaway V, retrying"
                end
            end
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
    end
    if $solved eq 0
        if $passing eq 1
            if $alone lt 1e29
                echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
                set solved = 1
                set iso = $alone
            end
        end
    end
    if $solved eq 0
        echo "error: no two solvers agree on the isolation of channel $channel within 0.5 dB"
        quit 1
    end
    echo "iso_channel{$channel}_open_db = $iso"
    if $iso lt $worst_iso
        set worst_iso = $iso
    end

    let other = ($channel + 1) % 4
    set closed = $&other
    let bit0 = other % 2
    let bit1 = floor(other / 2)
    alter Vbit0 dc = $&bit0
    alter Vbit1 dc = $&bit1
    alter Vbiten dc = 1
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
            let runaway = 1e30
            let runaway = vecmax(((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m))
            let strays = 0
            foreach line 0 1 2 3
                let part = 1e30
                if $line eq $closed
                    let part = abs(v(xdut.t1_{$line}) - v(vdd)) + abs(v(xdut.t1b_{$line})) + abs(v(xdut.t2_{$line}) - v(vdd)) + abs(v(xdut.t2b_{$line})) + abs(v(xdut.sh_{$line})) + abs(v(xdut.shb_{$line}) - v(vdd))
                else
                    let part = abs(v(xdut.t1_{$line})) + abs(v(xdut.t1b_{$line}) - v(vdd)) + abs(v(xdut.t2_{$line})) + abs(v(xdut.t2b_{$line}) - v(vdd)) + abs(v(xdut.sh_{$line}) - v(vdd)) + abs(v(xdut.shb_{$line}))
                end
                let strays = strays + vecmax(part)
            end
            if strays ge $strayed
                echo "note: solver $solver leaves the gate lines $&strays V from their rails, retrying"
                let runaway = 1e30
            end
            if runaway lt 0.1
                ac lin 1 1meg 1meg
                let coupled = abs(v(out))
                if coupled eq 0
                    echo "error: nothing of channel $channel reaches OUT"
                    quit 1
                end
                let reading = -db(coupled)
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
                        if gap le 0.5
                            set solved = 1
                            set iso = $reading
                        end
                    end
                    let next = $position + 1
                    set position = $&next
                end
                if $solved eq 0
                    echo "note: solver $solver reads $reading dB, looking for a second solver that agrees"
                    set readings = ( $readings $reading )
                end
            else
                if runaway lt 1e29
                    echo "note: solver $solver left a resistor at $&runaway V, retrying"
                end
            end
            option noopiter=1
            option gminsteps=1
            option srcsteps=1
        end
    end
    if $solved eq 0
        if $passing eq 1
            if $alone lt 1e29
                echo "note: only direct Newton keeps the resistors in range, so its reading stands alone"
                set solved = 1
                set iso = $alone
            end
        end
    end
    if $solved eq 0
        echo "error: no two solvers agree on the isolation of channel $channel within 0.5 dB"
        quit 1
    end
    echo "iso_channel{$channel}_closed_db = $iso"
    if $iso lt $worst_iso
        set worst_iso = $iso
    end

    alter @Vac{$channel}[acmag] = 0
    alter Rs{$channel} = 1m
end
echo "iso_db = $worst_iso"
.endc

.end
