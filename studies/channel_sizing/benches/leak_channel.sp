* leak_channel.sp: leakage of one open switched-body channel into OUT
*----------------------------------------------------------------------
* The channel is open. OUT is held at one rail and IN at the other, and
* the current into OUT is printed as a positive magnitude in pA for each
* direction.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in m out t1 t1b sh shb t2 t2b br brb bc bcb vdd vss channel_switched

* supplies
Vdd    vdd  0 {vdd}
Vss    vss  0 0

* open channel: shunt on, both gates off, rails on, node switches off
Bsh    sh   0 V = V(vdd)
Vshb   shb  0 0
Vt1    t1   0 0
Bt1b   t1b  0 V = V(vdd)
Vt2    t2   0 0
Bt2b   t2b  0 V = V(vdd)
Bbr    br   0 V = V(vdd)
Vbrb   brb  0 0
Vbc    bc   0 0
Bbcb   bcb  0 V = V(vdd)

* IN and OUT, each at a fraction of VDD
Vlevel level 0 0
Vside  side  0 0
Bin    in   0 V = V(level) * V(vdd)
Bout   ref  0 V = V(side) * V(vdd)
Vout   out  ref 0

.control
save v(in) v(xdut.x) i(Vout)

* ngspice puts gmin across every junction, about 2 pA a finger at
* 1.98 V, which would swamp the leakage.
option gmin=1e-15
echo "leak_gmin_s = $gmin"

* The kit's res_xhigh_po body turns negative beyond about 7 V across it,
* and an operating point can settle with X far outside the rails. Each
* state is therefore reached by a DC sweep of the rail that moves from
* 0 V, then solved again by direct Newton, gmin stepping and source
* stepping in several forms in turn, until two readings that keep the
* resistor under 0.1 V agree within 1 %.
foreach high 1 0

    * OUT high with IN at VSS, then IN high with OUT at VSS
    if $high eq 1
        set direction = high
        set source = Vside
        alter Vlevel dc = 0
    else
        set direction = low
        set source = Vlevel
        alter Vside dc = 0
    end
    option noopiter=1
    option gminsteps=1
    option srcsteps=1
    dc $source 0 1 0.05
    let drift = 1e30
    let drift = abs(v(xdut.x) - v(in))
    let current = abs(i(Vout)) * 1e12
    let points = length(drift)
    if points ne length(current)
        echo "error: the resistor node cannot be read"
        quit 1
    end
    alter $source dc = 1

    * the sweep's last point is the first reading
    set swept = 1e30
    if drift[points - 1] lt 0.1
        let swept = current[points - 1]
        set swept = $&swept
    end
    set solved = 0
    set passing = 0
    set alone = 1e30
    if $swept lt 1e29
        set passing = 1
    end
    set readings = ( 0 $swept )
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
                let reading = abs(i(Vout)) * 1e12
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
                        if bound lt 0.01
                            let bound = 0.01
                        end
                        if gap le bound
                            set solved = 1
                            set leak = $reading
                        end
                    end
                    let next = $position + 1
                    set position = $&next
                end
                if $solved eq 0
                    echo "note: solver $solver reads $reading pA, looking for a second solver that agrees"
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
                set leak = $alone
            end
        end
    end
    if $solved eq 0
        echo "error: no two solvers agree on an operating point with the resistor in range (OUT $direction)"
        quit 1
    end
    echo "leak_pa = $leak"
    echo "leak_out_{$direction}_pa = $leak"
end
.endc

.end
