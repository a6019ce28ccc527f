.. ---------------------------------------------------------------------
.. tswitch.rst: T-switch cell datasheet, SKY130
.. ---------------------------------------------------------------------

=======
tswitch
=======

1 Design
========

The tswitch is the central cell of an amux4 channel. A series transmission
gate TG1 connects the channel input (IN) to the middle node (M), a shunt
connects M to VSS while the channel is open, and a second transmission gate
TG2 connects M to the common output (OUT). Each of the three switches has
its own gate lines in both polarities, so the sequencer of a later step can
drive them in the order of the architecture, section 1.1. The shunt is a
complementary pair, which keeps it usable when M is later tied to a guard
node near VDD.

This is attempt 1 of the channel sizing study. Every NMOS body is on VSS and
every PMOS body on VDD.

2 Ports
=======

The ports below are labelled on metal in the top cell.

==========  =========  ===============================================
Port        Layer      Function
==========  =========  ===============================================
IN          met3       channel input, from the series resistor
M           met3       middle node, brought out for testbenches
OUT         met3       common output
T1, T1B     met2       TG1 gates, NMOS and PMOS
SH, SHB     met2       shunt gates, NMOS and PMOS
T2, T2B     met2       TG2 gates, NMOS and PMOS
VDD         met1       n-tap rings and PMOS bodies
VSS         met1       p-tap rings, NMOS bodies and the shunt
==========  =========  ===============================================

3 Devices
=========

The sizes below are the first estimate written in cells/sky130/tswitch.yaml.
At tt a 10 um gate with rail bodies reads 1.63 kohm (architecture, section
3.1), so TG1 at 40 um is about 410 ohm and TG2 at 20 um about 815 ohm.

=========  =========  =========  =======  ========  =======
Device     Model      Finger W   L        Fingers   Total W
=========  =========  =========  =======  ========  =======
tg1_n      nfet_01v8  5.0 um     0.15 um  8         40 um
tg1_p      pfet_01v8  5.0 um     0.15 um  8         40 um
shunt_n    nfet_01v8  2.0 um     0.15 um  2         4 um
shunt_p    pfet_01v8  2.0 um     0.15 um  2         4 um
tg2_n      nfet_01v8  5.0 um     0.15 um  4         20 um
tg2_p      pfet_01v8  5.0 um     0.15 um  4         20 um
=========  =========  =========  =======  ========  =======

Every device has 4 dummy gates on each side at its own length, so the
diffusion reaches 2.005 um beyond the outermost active gate. Dummy gates
are tied to the body rail, and each dummy's drain and source are on the net
of the neighbouring active terminal, so a dummy carries no channel current.
The netlist draws them the same way.

4 Layout
========

The three switches stand in columns, TG1, shunt and TG2 from left to right,
with the NMOS devices in a row below a channel of three met2 tracks (IN, M
and OUT) and the PMOS devices above it in one nwell. Every device sits in
its own closed tap ring, contacted and strapped in met1. Each source and
drain column is strapped in met1 over its whole width, with contacts along
its length, so that the current does not run along the li layer. Met2 straps over the diffusion
join the columns of one terminal, and met3 strips carry them across the
channel to the tracks. IN enters at the left edge and OUT leaves at the
right edge. The shunt's VSS strip drops onto its own p-tap ring, and the
gate straps leave the cell at the top and bottom edges in met2.
``make plots`` writes a picture of the layout to
build/sky130/tswitch/tswitch.png.

5 Figures
=========

The figures below come from ``bash .ci/run`` on a clean clone of commit
3dfafa7, run on 2026-12-25, which ran ``signoff run
signoff/amux4_sky130.toml``. Extraction includes wire and contact
resistance (``parasitics = "rc"``). The ron bench sweeps IN from 0 to VDD
with OUT 10 mV below it, on the extracted netlist, and prints the largest
resistance. The specification allows at most 2000 ohm at every corner.

=========  ===========  ========
Corner     ron          Status
=========  ===========  ========
tt         1432 ohm     met
ss_cold    113040 ohm   missed
ss_hot     2944 ohm     missed
ff_hot     497 ohm      met
ff_cold    785 ohm      met
sf         1797 ohm     met
fs         1190 ohm     met
=========  ===========  ========

The layout is 467.49 um2 and carries 89.8 fF of wiring capacitance, from
the same run. DRC, LVS and extraction pass. The schematic reads 1362 ohm at
tt (``signoff sim signoff/amux4_sky130.toml ron --corner tt --schematic``),
so the extracted wire and contact resistance adds 70 ohm. How that splits
between contacts, diffusion and metal has not been analysed yet.

The misses at ss_cold and ss_hot come from the rail bodies, because at
ss_cold Vtn with body effect plus the magnitude of Vtp exceeds the 1.62 V
supply near mid-range. They stand in signoff/pending until the sizing
study of step 4 switches the bodies of TG1 and TG2.
