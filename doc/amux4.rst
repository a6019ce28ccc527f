.. ---------------------------------------------------------------------
.. amux4.rst: 4:1 analog input multiplexer datasheet, SKY130
.. ---------------------------------------------------------------------

=====
amux4
=====

1 Design
========

amux4 connects one of four input pads to a common output. Each channel is
the chain of the channel datasheet: pad, n+ and p+ clamps, a res_xhigh_po
series resistor, and a T-switch of TG1, a shunt and TG2. A static decoder
selects channel S1S0 while EN is high, and a sequencer for each channel
drives the three switches of its T-switch on separate gate lines. This is
attempt 1 of the sizing study, with rail bodies.

2 Ports
=======

Every port is labelled on metal in the top cell.

==========  =========  ===============================================
Port        Layer      Function
==========  =========  ===============================================
IN0 to IN3  met2       channel inputs, on each channel's pad bus
OUT         met2       common output
S0, S1      met2       channel address, S1 is the MSB
EN          met2       channel S1S0 is closed while EN is high
VDD, VSS    met2       supplies, routed to every ring and gate row
==========  =========  ===============================================

3 Sequencer
===========

Channel k is selected (sel_k high) when EN is high and S1S0 equals k. The
selection passes through two delay stages, each two inverters at L of
1.8 um, giving d1 and d2. The gate lines are set as below, so that on
closing the shunt turns off, then TG1 turns on, then TG2, and on opening
TG2 turns off, then TG1, then the shunt. TG2 is the only switch on OUT,
so the old channel's TG2 opens before the new channel's TG2 closes.

=========  ============================  =====================
Line       Logic                         Switch
=========  ============================  =====================
T1, T1B    d1 and its inverse            TG1 NMOS and PMOS
T2, T2B    sel AND d2 and its inverse    TG2 NMOS and PMOS
SH, SHB    NOR(sel, d2) and its inverse  shunt NMOS and PMOS
=========  ============================  =====================

Every logic transistor is drawn at L of 0.5 um or more, so that an off
decoder leaks little at ff_hot (design review DR5). The gates and their
sizes are listed in embrik/cells/logic.py.

4 Layout
========

The four channel front ends (clamps and resistor, the front-end cell of
the channel datasheet) stand in a row at the top. Below them, the series switches of the four channels are split into
halves and placed A B C D D C B A by the common-centroid placer, one row
for each of TG2 PMOS, TG1 PMOS, TG1 NMOS and TG2 NMOS, so every channel has
the same centroid. Each half is its own diffusion island with four dummy
gates on each side, in its own closed guard ring. The shunts sit in two
rows between the PMOS and NMOS rows, and one nwell covers the three PMOS
rows. The decoder and sequencers stand in three rows of gate cells under
the array.

The project's grid router joins every net on a 0.8 um track grid, met3
running vertically and met4 horizontally, with 0.4 um wires. It drops a
via2 onto each met2 landing: the device straps, the gate straps, a strip
along the top side of each ring, the resistor outputs and the gate pins.
Pins with the fewest tracks over them take their tracks first. The router carries the
channels to OUT, the gate lines from the sequencers to the switches, the
logic's own nets, and both supplies to every ring and gate row. ``make
plots`` writes a picture of the layout to build/sky130/amux4/amux4.png.

5 Figures
=========

The figures below come from ``bash .ci/run`` on a clean clone of commit
5eff343, run on 2026-12-25, which ran ``signoff run
signoff/amux4_sky130.toml``. The whole CI run took 452 s. The block is
extracted with wire capacitance only (1354 fF of wiring), because with
wire resistance each corner of the benches took over ten minutes. With
resistance extracted, the channel cell of commit aef0cdd read 83 ohm more
at tt (channel datasheet, section 6), so the figures of the block below
are about that much low.

5.1 On-resistance
-----------------

The ron bench closes each channel in turn and sweeps its input from 0 to
VDD with OUT 10 mV below it. The four channels read the same value to the
printed digit at every corner, so one column serves for all of them. The
specification allows at most 2000 ohm.

=========  ==================  ========
Corner     ron, channels 0-3   Status
=========  ==================  ========
tt         1680 ohm            met
ss_cold    113347 ohm          missed
ss_hot     3243 ohm            missed
ff_hot     674 ohm             met
ff_cold    974 ohm             met
sf         2051 ohm            missed
fs         1432 ohm            met
=========  ==================  ========

The misses come from the rail bodies of attempt 1 and stand in
signoff/pending until the sizing study.

5.2 Sequencer edges
-------------------

The seq bench closes channel 0 with EN and then moves the address to
channel 1. Each delay is taken between half-supply crossings of the gate
lines on the extracted block. The project's own rows in
signoff/amux4_sky130.toml hold each delay to at least 1 ns.

=========  =========  =========  =========  =========  ==========
Corner     close SH   close T1   open T2    open T1    break
           to T1      to T2      to T1      to SH      before
                                                       make
=========  =========  =========  =========  =========  ==========
tt         6.69 ns    5.07 ns    3.70 ns    4.93 ns    10.72 ns
ss_cold    10.44 ns   7.19 ns    4.84 ns    7.30 ns    15.86 ns
ss_hot     9.93 ns    7.68 ns    5.71 ns    7.43 ns    16.04 ns
ff_hot     5.06 ns    4.15 ns    3.05 ns    3.87 ns    8.39 ns
ff_cold    4.39 ns    3.29 ns    2.32 ns    3.17 ns    6.92 ns
sf         7.14 ns    5.44 ns    3.84 ns    5.27 ns    11.44 ns
fs         6.31 ns    4.81 ns    3.61 ns    4.66 ns    10.14 ns
=========  =========  =========  =========  =========  ==========

tests/test_logic.py compares the first delay inverter of a stage at tt
with an estimate from its saturation current and load, within 40 %.

5.3 Area and layout checks
--------------------------

The layout is 9868.8 um2, from the same run. DRC, LVS and extraction
pass. ``make checks`` in the same run gave the results below.

==============  ===========================================================
Check           Result
==============  ===========================================================
dummies         32 switch halves, 4 dummy gates and 2.005 um of diffusion
                on each side of each, the first dummy at the active pitch
                and length
rings           56 devices (32 switch halves, 8 shunts, 16 clamp stripes)
                in closed, contacted and strapped rings of the right type.
                The logic devices are listed and not judged, because they
                are not switches.
==============  ===========================================================

6 Faults
========

The faults below were planted by the same run.

==============  ===================================  ===============================
Fault           Patch                                Result
==============  ===================================  ===============================
mid_short_lvs   met2 bar from M0 to OUT across one   caught by LVS (M0 to M3 no
                TG2 NMOS half of channel 0           longer match)
narrow_series   TG1 fingers of every channel cut     not caught, because spec:ron
                to a third of their width            fails without the fault too
ring_gap        left segment of every tg2_n ring     caught by ``make checks``
                cut away
==============  ===================================  ===============================
