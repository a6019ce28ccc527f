* ron_channel.sp: on-resistance of one closed switched-body channel
*----------------------------------------------------------------------
* The closed channel's input follows a level, set as a fraction of VDD,
* and OUT is held 10 mV below it. The largest resistance of the sweep
* is printed.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in m out t1 t1b sh shb t2 t2b br brb bc bcb vdd vss channel_switched

* supplies
Vdd    vdd  0 {vdd}
Vss    vss  0 0

* closed channel: shunt off, both gates on, rails off, bodies on the nodes
Vsh    sh   0 0
Bshb   shb  0 V = V(vdd)
Bt1    t1   0 V = V(vdd)
Vt1b   t1b  0 0
Bt2    t2   0 V = V(vdd)
Vt2b   t2b  0 0
Vbr    br   0 0
Bbrb   brb  0 V = V(vdd)
Bbc    bc   0 V = V(vdd)
Vbcb   bcb  0 0

* input and the 10 mV drop to OUT
Vlevel level 0 0
Bin    in   0 V = V(level) * V(vdd)
Bref   ref  0 V = V(level) * V(vdd)
Vdrop  out  ref -0.01

.control
save v(in) v(xdut.x) i(Vdrop) v(level)

* The sweep narrows in three passes, in steps of 0.05, 0.01 and 0.002
* VDD, each over one step of the pass before either side of its peak.
* The peak at ss_cold, where TG2's NMOS hands over to its PMOS, is about
* 0.03 VDD wide, and a point of the extracted channel takes seconds.
set start = 0
set stop = 1
set step = 0.05
set worst = 0
foreach pass coarse middle fine
    option noopiter=1
    option gminsteps=1
    option srcsteps=1
    dc Vlevel $start $stop $step
    set sweep = $curplot
    let drift = 1e30
    let drift = abs(v(xdut.x) - v(in))
    let current = abs(i(Vdrop))
    let points = length(drift)
    if points ne length(current)
        echo "error: the resistor node cannot be read"
        quit 1
    end

    * The kit's res_xhigh_po body turns negative beyond about 7 V across
    * it, and an operating point can settle with X far outside the rails.
    * A sweep point where the resistor carries more than 0.1 V is solved
    * again alone by several solvers in turn, until two of them agree
    * within 1 %.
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
                    let runaway = abs(v(xdut.x) - v(in))
                    if runaway lt 0.1
                        let reading = abs(i(Vdrop))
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
                        echo "note: solver $solver left the resistor at $&runaway V, retrying"
                    end
                end
            end
            if $solved eq 0
                if $passing eq 1
                    if $alone lt 1e29
                        echo "note: only direct Newton keeps the resistor in range, so its reading stands alone"
                        set solved = 1
                        set repaired = $alone
                    end
                end
            end
            if $solved eq 0
                echo "error: no two solvers agree on an operating point with the resistor in range at Vlevel = $point"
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
        echo "error: the channel carries no current"
        quit 1
    end
    let ron = 0.01 / current
    let peak = vecmax(ron)
    if peak gt $worst
        set worst = $&peak
    end
    echo "note: the $pass sweep from $start to $stop reads $&peak ohm"

    * next pass over one step either side of the peak
    let index = 0
    let found = -1
    while index lt points
        if found lt 0
            if ron[index] ge peak
                let found = index
            end
        end
        let index = index + 1
    end
    let level = v(level)[found]
    let lower = level - $step
    let upper = level + $step
    if lower lt 0
        let lower = 0
    end
    if upper gt 1
        let upper = 1
    end
    let finer = $step / 5
    set start = $&lower
    set stop = $&upper
    set step = $&finer
end

echo "ron_ohm = $worst"
.endc

.end
