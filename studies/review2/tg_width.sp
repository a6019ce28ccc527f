Rail-bodied transmission gate against width, SKY130 ss_cold
*----------------------------------------------------------------------
* tg_width.sp: gate width needed for Ron at ss_cold
*----------------------------------------------------------------------
* Every width is built from 5 um finger pairs, as the generator draws
* them, by repeating instances in a tree. No m= is used, because ngspice
* can drop it on a subcircuit.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd = 1.62
.temp -40

* one finger pair
.subckt pair a b on onb bn bp length=0.15
Xn a on  b bn sky130_fd_pr__nfet_01v8 w=5 l={length}
Xp a onb b bp sky130_fd_pr__pfet_01v8 w=5 l={length}
.ends

* 10 um
.subckt gate10 a b on onb bn bp length=0.15
X1 a b on onb bn bp pair length={length}
X2 a b on onb bn bp pair length={length}
.ends

* 100 um
.subckt gate100 a b on onb bn bp length=0.15
X1  a b on onb bn bp gate10 length={length}
X2  a b on onb bn bp gate10 length={length}
X3  a b on onb bn bp gate10 length={length}
X4  a b on onb bn bp gate10 length={length}
X5  a b on onb bn bp gate10 length={length}
X6  a b on onb bn bp gate10 length={length}
X7  a b on onb bn bp gate10 length={length}
X8  a b on onb bn bp gate10 length={length}
X9  a b on onb bn bp gate10 length={length}
X10 a b on onb bn bp gate10 length={length}
.ends

* 300 um
.subckt gate300 a b on onb bn bp length=0.15
X1 a b on onb bn bp gate100 length={length}
X2 a b on onb bn bp gate100 length={length}
X3 a b on onb bn bp gate100 length={length}
.ends

* 600 um
.subckt gate600 a b on onb bn bp length=0.15
X1 a b on onb bn bp gate300 length={length}
X2 a b on onb bn bp gate300 length={length}
.ends

* supply and input
Vdd vdd 0 {vdd}
Vin in  0 0

* rail bodies, L = 0.15 um
Xrail10  in rail10  vdd 0 0 vdd gate10
Xrail100 in rail100 vdd 0 0 vdd gate100
Xrail300 in rail300 vdd 0 0 vdd gate300
Xrail600 in rail600 vdd 0 0 vdd gate600
Vrail10  rail10  in -0.01
Vrail100 rail100 in -0.01
Vrail300 rail300 in -0.01
Vrail600 rail600 in -0.01

* rail bodies, L = 0.5 um
Xlong600 in long600 vdd 0 0 vdd gate600 length=0.5
Vlong600 long600 in -0.01

* bodies tied to the input, L = 0.15 um
Xtied10  in tied10  vdd 0 in in gate10
Xtied100 in tied100 vdd 0 in in gate100
Xtied600 in tied600 vdd 0 in in gate600
Vtied10  tied10  in -0.01
Vtied100 tied100 in -0.01
Vtied600 tied600 in -0.01

.control
dc Vin 0 1.62 0.01
let budget = 2000

* peak Ron and its input level
foreach gate rail10 rail100 rail300 rail600 long600 tied10 tied100 tied600
  let ron = 0.01 / abs(i(V$gate))
  meas dc ron_peak max ron
  meas dc level_peak max_at ron
  echo "ron_peak_ohm_$gate = $&ron_peak"
  echo "peak_in_v_$gate = $&level_peak"
end

* width that meets the budget, scaled from 600 um
let ron = 0.01 / abs(i(Vrail600))
meas dc ron_peak max ron
let width_um = 600 * ron_peak / budget
echo "rail_width_for_2000_ohm_um = $&width_um"
let ron = 0.01 / abs(i(Vtied100))
meas dc ron_peak max ron
let width_um = 100 * ron_peak / budget
echo "tied_width_for_2000_ohm_um = $&width_um"
quit
.endc

.end
