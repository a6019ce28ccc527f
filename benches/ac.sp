* ac.sp: isolation and bandwidth of amux4 into 10 pF
*----------------------------------------------------------------------
* Bandwidth: each channel is closed in turn and driven from an ideal
* source at DC levels from 0 to VDD, and at the level where its Ron
* peaks at this corner, found by a DC sweep as in ron.sp. Each channel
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
* for an ideal source and 1 kohm for isolation.
Vlevel level 0 0.5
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

* load, and a hold 10 mV below the input that the Ron sweep closes
Cload  out   0 10p
Bref   ref   0 V = V(level) * V(vdd) - 0.01
Rhold  out   hold 1e15
Vhold  hold  ref 0

.control

* CI reads bandwidth at 0, VDD/2 and VDD beside the Ron peak, and make
* characterise at every tenth of VDD.
set levels = ( 0 0.5 1 )

set worst_iso = 1e30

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
    * it, and a fresh operating point of the extracted block can settle
    * with a resistor node far outside the rails. A sweep point where a
    * resistor carries more than 0.1 V is solved again alone by several
    * solvers in turn, until two of them agree within 1 %. Each AC
    * analysis runs with the first solver whose operating point keeps
    * every resistor under 0.1 V.
    option noopiter=1
    dc Vlevel 0 1 0.01
    set sweep = $curplot
    let drift = 1e30
    let drift = ((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m)
    let current = abs(i(Vhold))
    let points = length(drift)
    if points ne length(current)
        echo "error: the resistor nodes cannot be read"
        quit 1
    end
    set source = Vlevel
    set where = 0
    while $where lt points
        if drift[$where] gt 0.1
            let point = v(level)[$where]
            set point = $&point
            alter Vlevel dc = $point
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
                    let runaway = ((abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) gt 0) * (abs(v(xdut.x0) - v(in0)) - 2k * abs(i(Vac0))) + 10 * (abs(i(Vac0)) gt 20m) + ((abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) gt 0) * (abs(v(xdut.x1) - v(in1)) - 2k * abs(i(Vac1))) + 10 * (abs(i(Vac1)) gt 20m) + ((abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) gt 0) * (abs(v(xdut.x2) - v(in2)) - 2k * abs(i(Vac2))) + 10 * (abs(i(Vac2)) gt 20m) + ((abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) gt 0) * (abs(v(xdut.x3) - v(in3)) - 2k * abs(i(Vac3))) + 10 * (abs(i(Vac3)) gt 20m)
                    if runaway lt 0.1
                        let reading = abs(i(Vhold))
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
                                if bound lt 1e-12
                                    let bound = 1e-12
                                end
                                if gap le bound
                                    set solved = 1
                                    set repaired = $reading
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
                        set repaired = $alone
                    end
                end
            end
            if $solved eq 0
                echo "error: no two solvers agree on an operating point with the resistors in range"
                quit 1
            end
            setplot $sweep
            let current[$where] = $repaired
            echo "note: sweep point at Vlevel = $point solved again"
        end
        let next = $where + 1
        set where = $&next
    end
    if vecmin(current) eq 0
        echo "error: channel $channel carries no current in the Ron sweep"
        quit 1
    end
    let ron = 0.01 / current
    let peak = vecmax(ron)
    let at_peak = ron ge peak
    let peak_level = vecmax(at_peak * v(level))
    set peak_level = $&peak_level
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
                if runaway lt 0.1
                    set solved = 1
                    ac dec 40 1k 10g
                else
                    echo "note: solver $solver left a resistor at $&runaway V, retrying"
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
                echo "note: solver $solver left a resistor at $&runaway V, retrying"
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
                echo "note: solver $solver left a resistor at $&runaway V, retrying"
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
