* ron.sp: on-resistance of each closed amux4 channel over the input range
*----------------------------------------------------------------------
* The closed channel's input follows a level, set as a fraction of VDD,
* and OUT is held 10 mV below it, so the channel carries 10 mV over its
* resistance. Each channel prints the largest resistance it reads.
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
* The control section writes the level's staircase into Vlevel.
Vlevel level 0 DC 0 PWL(0 0 1 0)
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

* Every pad's series resistor is bypassed by 1 S in the operating point
* of each staircase, and the bypass falls smoothly to nothing between 10
* and 30 ns, as in supply.sp. The kit's res_xhigh_po body turns negative
* past about 7 V across it, and without the bypass the solvers can
* settle with X far outside the rails. ngspice names the block's nets by
* the instance path, so the bypass reaches X from here.
Bhold0 in0  xdut.x0 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in0) - V(xdut.x0))
Bhold1 in1  xdut.x1 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in1) - V(xdut.x1))
Bhold2 in2  xdut.x2 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in2) - V(xdut.x2))
Bhold3 in3  xdut.x3 I = V(hold) * exp(20 * (V(hold) - 1)) * (V(in3) - V(xdut.x3))
Vhold  hold 0 DC 1 PWL(0 1 10n 1 30n 0)

.control

* staircase timing, and the bounds on each reading
set settle  = 20e-6
set dwell   = 5e-6
set ramp    = 10e-9
set steps   = 100
set drifted = 0.1
set strayed = 0.1
set creep   = 1e-3
set apart   = 0.01
set bypass  = 10e-3

* Signoff runs ngspice in its hs mode, in which every point of a DC
* sweep is solved afresh from the devices' initial guesses and not from
* the point before. On the switched-body schematic such a solution can
* hold a series resistor on the kit's negative body, or a sequencer's
* handshake at a mid-rail balance that leaves its gate lines between the
* rails. The level is therefore stepped in a transient, which carries
* the state from level to level, and read at the end of each dwell. One
* staircase climbs from 0 and another, from its own operating point,
* descends from VDD, and every level must read alike on both.
option method=gear
foreach channel 0 1 2 3
    let bit0 = $channel % 2
    let bit1 = floor($channel / 2)
    alter Vbit0 dc = $&bit0
    alter Vbit1 dc = $&bit1
    foreach other 0 1 2 3
        alter Vsel{$other} dc = 0
    end
    alter Vsel{$channel} dc = 1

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
        let drift = abs(v(xdut.x0) - v(in0)) + abs(v(xdut.x1) - v(in1)) + abs(v(xdut.x2) - v(in2)) + abs(v(xdut.x3) - v(in3))
        let current = abs(i(Vdrop))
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
                echo "error: channel $channel carries no current at level $level on the $leg staircase"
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
        echo "error: the two staircases of channel $channel differ by $&gap"
        quit 1
    end
    let worst = vecmax(rising)
    echo "ron_ohm = $&worst"
    echo "ron_channel{$channel}_ohm = $&worst"
end
.endc

.end
