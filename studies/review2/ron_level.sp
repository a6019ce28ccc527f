Gate pair Ron and bandwidth against DC input level, SKY130
*----------------------------------------------------------------------
* ron_level.sp: gate pair Ron and bandwidth over input level
*----------------------------------------------------------------------
* The pair has the schematic sizes of cells/sky130/tswitch.yaml with
* rail bodies and no dummies. The deck is written for ss_cold, and
* run.sh rewrites the three corner lines for tt.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd = 1.62
.temp -40

.param load = 11p
.global vdd vss

* finger pair and shunt
.subckt pair a b on onb
Xn a on  b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
Xp a onb b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
.ends

.subckt shunt m
Xn m vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp m vdd vss vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* TG1 40 um, off shunt, TG2 20 um
.subckt channel in out
X1  in m on onb pair
X2  in m on onb pair
X3  in m on onb pair
X4  in m on onb pair
X5  in m on onb pair
X6  in m on onb pair
X7  in m on onb pair
X8  in m on onb pair
Xshunt1 m shunt
Xshunt2 m shunt
X9  m out on onb pair
X10 m out on onb pair
X11 m out on onb pair
X12 m out on onb pair
Von  on  0 {vdd}
Vonb onb 0 0
.ends

* supplies and input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in  0 0 ac 1

* Ron copy with OUT 10 mV below IN
Xron in ronout channel
Vdrop ronout in -0.01

* bandwidth copy into 10 pF and 1 pF of OUT wiring
Xac in acout channel
Cload acout 0 {load}

.control
op
let supply = v(vdd)
set supply = "$&supply"

* Ron over the input range
dc Vin 0 $supply 0.01
let ron = 0.01 / abs(i(Vdrop))
meas dc ron_peak max ron
meas dc level_peak max_at ron
set peak_level = "$&level_peak"
let ron_zero = ron[0]
let ron_top = ron[length(ron) - 1]
let ratio = ron_peak / ron_zero
echo "ron_at_0v_ohm = $&ron_zero"
echo "ron_at_vdd_ohm = $&ron_top"
echo "ron_peak_ohm = $&ron_peak"
echo "peak_in_v = $&level_peak"
echo "peak_over_0v = $&ratio"

* single-pole estimate from Ron and the load
let load = @cload[capacitance]
let estimate_zero = 1e-6 / (2 * pi * ron_zero * load)
let estimate_peak = 1e-6 / (2 * pi * ron_peak * load)
echo "bw_estimate_0v_mhz = $&estimate_zero"
echo "bw_estimate_peak_mhz = $&estimate_peak"

* bandwidth at 0 V and at the peak level
ac dec 100 1k 1g
meas ac bw_zero when vdb(acout) = -3 fall=1
let bw_zero_mhz = bw_zero / 1e6
echo "bw_0v_mhz = $&bw_zero_mhz"
set bw_zero_mhz = "$&bw_zero_mhz"
alter Vin dc = $peak_level
ac dec 100 1k 1g
meas ac bw_peak when vdb(acout) = -3 fall=1
let bw_peak_mhz = bw_peak / 1e6
let shortfall = $bw_zero_mhz / bw_peak_mhz
echo "bw_peak_mhz = $&bw_peak_mhz"
echo "bw_0v_over_peak = $&shortfall"
quit
.endc
.end
