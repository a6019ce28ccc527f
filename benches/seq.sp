* seq.sp: sequencer edge order of amux4 channels 0 and 1
*----------------------------------------------------------------------
* EN rises at 10 ns and closes channel 0, then S0 rises at 60 ns, which
* opens channel 0 and closes channel 1. Each delay is measured between
* the half-supply crossings of the gate lines.
*----------------------------------------------------------------------

.param vdd = 1.8

Xdut in0 in1 in2 in3 out s0 s1 en vdd vss amux4

* Direct Newton on the extracted block can settle on a false operating
* point with the resistor nodes far outside the rails, so every operating
* point starts from gmin stepping instead.
.option noopiter

* supplies, inputs and load
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Vin0  in0 0 0.6
Vin1  in1 0 1.2
Vin2  in2 0 0
Vin3  in3 0 0
Cload out 0 10p
Vs1   s1  0 0
Ven   en  0 PWL(0 0 10n 0 10.2n {vdd})
Vs0   s0  0 PWL(0 0 60n 0 60.2n {vdd})

.control
tran 0.2n 110n
let half = v(vdd) / 2

* channel 0 closes
meas tran close_sh  when v(xdut.sh_0)=half fall=1
meas tran close_t1  when v(xdut.t1_0)=half rise=1
meas tran close_t2  when v(xdut.t2_0)=half rise=1

* channel 0 opens and channel 1 closes
meas tran open_t2   when v(xdut.t2_0)=half fall=1
meas tran open_t1   when v(xdut.t1_0)=half fall=1
meas tran open_sh   when v(xdut.sh_0)=half rise=1
meas tran next_t2   when v(xdut.t2_1)=half rise=1

let close_sh_to_t1_ns = (close_t1 - close_sh) * 1e9
let close_t1_to_t2_ns = (close_t2 - close_t1) * 1e9
let open_t2_to_t1_ns  = (open_t1 - open_t2) * 1e9
let open_t1_to_sh_ns  = (open_sh - open_t1) * 1e9
let break_before_make_ns = (next_t2 - open_t2) * 1e9
echo "close_sh_to_t1_ns = $&close_sh_to_t1_ns"
echo "close_t1_to_t2_ns = $&close_t1_to_t2_ns"
echo "open_t2_to_t1_ns = $&open_t2_to_t1_ns"
echo "open_t1_to_sh_ns = $&open_t1_to_sh_ns"
echo "break_before_make_ns = $&break_before_make_ns"
.endc

.end
