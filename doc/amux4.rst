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
da4ea9a, run on 2026-12-25 on two cores, which ran ``signoff run
signoff/amux4_sky130.toml``. The block is extracted with wire capacitance
only, because with wire resistance each corner of the benches took over
ten minutes. With resistance extracted, the channel cell of commit aef0cdd
read 83 ohm more at tt (channel datasheet, section 6), so the Ron figures
of the block are about that much low. This is attempt 1 of the sizing
study, with rail bodies, and it meets the isolation and supply rows only.

5.1 Datasheet
-------------

The table gives the worst figure of every row at each corner, over every
channel, direction, state, edge and input level that the row's bench
reads. Leakage is read at 27 C at every corner and leakage_hot at 85 C.
Charge and bandwidth are read with every input driven from an ideal
source, and isolation through 1 kohm.

================  =========  ========  ========  ========  ========  ========  ========  ========  ========
Row               Limit      tt        ss_cold   ss_hot    ff_hot    ff_cold   sf        fs        Status
================  =========  ========  ========  ========  ========  ========  ========  ========  ========
ron, ohm          max 2000   1680      113347    3243      674       974       2051      1432      missed
leakage, pA       max 200    6841      201.1     201.1     187881    187881    1294      31087     missed
supply, nA        max 1000   1.34      0.90      1.76      3.82      2.78      1.35      1.34      met
charge, fC        max 50     34.5      27.9      30.4      961       37.5      33.2      35.6      missed
isolation, dB     min 60     70.53     70.54     70.56     70.55     70.55     70.52     70.53     met
bandwidth, MHz    min 5      9.22      0.140     4.73      22.8      15.9      7.51      10.8      missed
leakage_hot, pA   max 200    199622    14513     14513     2580180   2580180   60529     578749    stretch
================  =========  ========  ========  ========  ========  ========  ========  ========  ========

The stretch row ron_mismatch reads the largest Ron difference between
the channels at VDD/2 over 30 fixed-seed mismatch samples at tt. It has
no limit. The samples read from 9.5 to 70.4 ohm, with a median of 23.7
ohm, against a channel Ron of about 880 ohm at that level.

5.2 What sets each figure
-------------------------

Ron misses at ss_cold, ss_hot and sf because of the rail bodies. With
Vtn under body effect plus abs(Vtp) above the supply, neither device of a
gate conducts near mid-supply, and the peak lies at 0.91 V at ss_cold.
Bandwidth follows from the same peak. The AC bench reads 0.1397 MHz at
the Ron peak level, within 0.5 % of 1 / (2 pi R C) = 0.1404 MHz for
113347 ohm into the 10 pF load alone.

Leakage is set by the direction with OUT high. Each open channel's shunt
holds M at VSS, so its TG2 NMOS, 20 um in 5 um fingers at L = 0.15 um,
carries the full supply in subthreshold. With OUT low, M and OUT are both
at VSS and only junctions leak, from 2.9 pA at ss to 71 pA at ff. The
figure therefore falls with TG2's width and rises steeply with its
threshold voltage, and TG2 is sized against it in step 6.

The charge row misses at ff_hot only. The worst edge is EN falling with
every input at VDD, where the open channels' TG2 leakage at 85 C moves
the held OUT by 96 mV within the window, which ends 1 us after the last
line. That is the drift of about 0.94 uA into 10 pF, of the order of the
leakage_hot figure (2.58 uA with the inputs at VSS). At every other
corner the worst edge is S0 falling from address 1 with EN high and the
inputs at VDD (27.9 to 37.5 fC). There only the PMOS device of each gate
conducts, so its channel charge is not cancelled.

Isolation is about 70.5 dB at every corner and set by channel 0 with EN
low. The other channels read 79.7 to 96.4 dB in the same case, so the
difference lies in the layout's coupling from each input to OUT, which
the budget of the architecture, section 3.6, expects to dominate. Which
wires couple was not traced.

Supply stays under 4 nA at every corner, because every logic transistor
is at L of 0.5 um or more and nothing else draws static current.

5.3 Sequencer edges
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

5.4 Bench times
---------------

The time of each bench's runs in the same sign-off run is listed below,
one ngspice thread a run, as signoff ran them two at a time on two
cores. The amux4 run took about 26 minutes (923 s of benches and 634 s of
faults, which rerun the isolation row on the mid_short_iso copy), over the 15
minutes that the architecture, section 3.7, plans for it, although CI
runs two of the benches in a short form. The whole CI run took 1705 s.
``make characterise`` runs the full forms.

=========  ==============  ==========  ===============================================
Bench      Runs            Mean time   CI form
=========  ==============  ==========  ===============================================
ron        7 corners       47 s        full, 101 levels a channel
seq        7 corners       5 s         full
leak       7 corners x 2   20 s        full, 27 C and 85 C
supply     7 corners       24 s        full, 24 states
qinj       7 corners       34 s        10 of 24 slots (EN rising and falling at address
                                       0, the eight address changes with EN high)
ac         7 corners       85 s        bandwidth at 0, VDD/2, VDD and the Ron peak,
                                       against every tenth of VDD in the full form
ronmm      30 samples      6 s         full
=========  ==============  ==========  ===============================================

The walk of qinj.sp has since grown to 27 slots, with an EN pulse shorter
than the closing sequence and an address change that returns while the
new channel's TG2 lines move, and CI still reads the first 10.

``make characterise`` on the tree of commit da4ea9a ran both benches in
full at every corner. The full walk of qinj read 964 fC at ff_hot, on EN
falling from address 1, against 961 fC in the CI form, and the same figure
as the CI form at every other corner. Bandwidth at every tenth of VDD read
the same worst figure at every corner as the CI form, because the Ron peak
sets it. The CI form of qinj leaves out the address changes with EN low
and the EN edges at addresses 1 to 3. A case in tests/test_qinj_bench.py
puts a kick only on those edges and stands as a listed miss of the CI form
(embrik:miss:qinj_ci_form in signoff/pending).

5.5 Operating points
--------------------

The kit's res_xhigh_po model scales its body resistance by a voltage
coefficient that turns negative beyond about 7 V across the body. The
extracted block therefore has false operating points, in which a series
resistor's inner node sits several volts outside the rails and an n+
diffusion on the channel side is forward biased. Direct Newton, gmin
stepping and source stepping each land on such points at some corners,
most often with an open channel's input near VDD, and a few such points
carry little supply current, so they are hard to tell by the figures.

Every bench therefore checks, after each operating point, that no series
resistor carries more than 0.1 V, the drop across it being read from the
labelled nets X0 to X3. qinj.sp and supply.sp also bypass each series
resistor with 1 S while the operating point is found and remove the
bypass smoothly within the first 30 ns of a transient, and supply.sp
reads each state at the end of 1 us (doc/studies/channel_sizing.rst,
section 12.4). The figures of this section were read before that
change. ron.sp, ac.sp and ronmm.sp hold the open
channels' inputs at VDD/2 and reach each level by a DC sweep. A sweep
point that fails the check, and every state of leak.sp and supply.sp, is
solved by up to seven solvers in turn until two readings that pass agree
within 1 % (0.5 dB for isolation). Where only direct Newton passes, its
reading stands alone, and a note says so. A bench that finds no such
state stops with an error line, so its run gives no figure. In this run,
30 states in seven leak runs (ss_cold, ss_hot, ff_hot and ff_cold at
27 C, and ss_cold, ss_hot and sf at 85 C) were read from a single direct
Newton solution. Among them are the OUT-high figures at ss, 201.1 pA at
27 C, which miss the leakage row by 1.1 pA.

5.6 Area and layout checks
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
mid_short_iso   the same bar                         not caught. The faulted copy
                                                     isolates 88.1 to 91.7 dB at
                                                     five corners against about
                                                     70.5 dB clean. At ff_cold and
                                                     sf no two solvers agree, so
                                                     those runs give no value.
narrow_series   TG1 fingers of every channel cut     not caught, because spec:ron
                to a third of their width            fails without the fault too
ring_gap        left segment of every tg2_n ring     caught by ``make checks``
                cut away
==============  ===================================  ===============================

With the shunt on, the short ties OUT to VSS through channel 0's shunt,
which lowers OUT's impedance and raises isolation instead of lowering it
(design review of the plan, DR9). The fault stays a listed miss, and the
design is not changed to catch it.
