.. ---------------------------------------------------------------------
.. channel.rst: amux4 channel cell datasheet, SKY130
.. ---------------------------------------------------------------------

=======
channel
=======

1 Design
========

A channel carries one input pad of amux4 to the common output. The pad
node (IN) is clamped by an n+ diode to VSS and a p+ diode to VDD, passes
through a series res_xhigh_po resistor to node X, and enters the tswitch
(TG1, shunt and TG2, see the tswitch datasheet) on its way to OUT. The
T-switch is attempt 1 of the sizing study, with rail bodies.

2 Ports
=======

The channel has the ports of the tswitch, labelled on metal in its top
cell.

==========  =========  ===============================================
Port        Layer      Function
==========  =========  ===============================================
IN          met2       pad node, on the bus that joins both clamps and
                       the resistor
M           met2       T-switch middle node, for testbenches
OUT         met2       common output
T1, T1B     met2       TG1 gates, NMOS and PMOS
SH, SHB     met2       shunt gates, NMOS and PMOS
T2, T2B     met2       TG2 gates, NMOS and PMOS
VDD         met1       n-tap rings and PMOS bodies
VSS         met1       p-tap rings, NMOS bodies and the substrate
==========  =========  ===============================================

3 Devices
=========

The clamp and resistor sizes below are written in cells/sky130/channel.yaml.
The T-switch devices are those of the tswitch datasheet.

=========  ================  ==================================  =========
Device     Model             Size                                Nodes
=========  ================  ==================================  =========
clamp_n    diode_pw2nd_05v5  2 stripes of 10 um by 2 um, 40 um2  VSS, IN
clamp_p    diode_pd2nw_05v5  2 stripes of 10 um by 2 um, 40 um2  IN, VDD
series_r   res_xhigh_po      w = 5.73 um, l = 0.8 um             IN, X
=========  ================  ==================================  =========

The resistor must stay under about 365 ohm at tt, because it reads 1.37
times its tt value at ss_cold (design review DR10). From the kit model its
body is 2000 ohm/sq times (0.8 - 0.059) / 5.674 = 261 ohm and each head
27 ohm, 315 ohm in all at tt. An ngspice run of the kit model in
tests/test_channel.py agrees within 2 %.

4 Layout
========

The clamps and the resistor stand in one column left of the T-switch,
with the n+ clamp below, the resistor in the middle and the p+ clamp
above. The column is one front-end cell (embrik/layout/front_end.py),
which amux4 places four times. The resistor runs vertically, and its
lower head is level with the T-switch input track, to which a met2 strap
carries X. The pad bus is a met2 trunk left of the column, with a met2
stub to each clamp plate and to the upper resistor head, so it crosses no
other met2. tests/test_sizes.py builds the channel at every resistor width
and finds each port on a net of its own.

Each clamp sits in a closed ring of its own type and in a second ring of
the opposite type, because it carries pad current. The n+ clamp has a
p-tap ring to VSS inside an n-tap ring to VDD, whose nwell is a ring of
minimum nwell width, so the clamp stays on the substrate. The p+ clamp has
an n-tap ring to VDD in its nwell and a p-tap ring to VSS outside it. The
inner rings reach the T-switch rings in met2, in a straight line where
the two ring sides share a height and through a met3 run in the gap where
they do not. Two met3 links across the resistor, 0.4 um either side of
the column's axis, join each clamp's outer ring to the other clamp's
inner ring. ``make plots`` writes a picture of the layout to
build/sky130/channel/channel.png.

5 Layout checks
===============

``make checks`` runs the project's dummy and ring checks on every built
cell and writes their reports beside each GDS. The table below gives
their result for the channel in the CI run of commit 5eff343 named in
section 6.

=========  ============  ==========  ======================================
Device     Dummy gates   Diffusion   Rings, innermost first
                         beyond
                         active
                         gates
=========  ============  ==========  ======================================
tg1_n      4 and 4       2.005 um    ptap, closed, contacted, strapped
tg1_p      4 and 4       2.005 um    ntap, closed, contacted, strapped
shunt_n    not matched   not run     ptap, closed, contacted, strapped
shunt_p    not matched   not run     ntap, closed, contacted, strapped
tg2_n      4 and 4       2.005 um    ptap, closed, contacted, strapped
tg2_p      4 and 4       2.005 um    ntap, closed, contacted, strapped
clamp_n    no gates      no gates    ptap, then ntap, both closed,
                                     contacted and strapped
clamp_p    no gates      no gates    ntap, then ptap, both closed,
                                     contacted and strapped
=========  ============  ==========  ======================================

The dummy check measures only devices named in the description's matched
groups (the series switches), and requires the first dummy gate on each
side at the pitch and length of the active gates. The shunts are drawn with the same dummies,
but the check does not run on them. The 2.005 um figure agrees with 4
dummies of 0.15 um at a 0.43 um pitch plus a 0.285 um end region, which
tests/test_dummies.py also reads from the GDS coordinates.

6 Figures
=========

The ron figures below come from ``bash .ci/run`` on a clean clone of
commit aef0cdd, run on 2026-12-25, which ran ``signoff run
signoff/amux4_sky130.toml`` with wire and contact resistance extracted.
That commit routed the front end before the front-end cell of section 4,
and no bench of the present configuration measures the channel alone, so
these figures are not repeated for the layout of section 4. The ron bench
sweeps IN from 0 to VDD with OUT 10 mV below it and prints the largest
resistance. The specification allows at most 2000 ohm at every corner.

=========  ===========  ========
Corner     ron          Status
=========  ===========  ========
tt         1763 ohm     met
ss_cold    113421 ohm   missed
ss_hot     3314 ohm     missed
ff_hot     776 ohm      met
ff_cold    1067 ohm     met
sf         2127 ohm     missed
fs         1521 ohm     met
=========  ===========  ========

The misses come from the rail bodies of attempt 1 and stand in
signoff/pending until the sizing study.

The layout of section 4 is 1018.99 um2 and carries 143.1 fF of wiring
capacitance, from ``bash .ci/run`` on a clean clone of commit 5eff343,
run on 2026-12-25, in which DRC, LVS and extraction pass.

7 Faults
========

The faults of the specification are planted against the amux4 block and
listed in the amux4 datasheet, section 6. The ring_gap patch cuts the
left segment of every tg2_n ring, the channel's among them, and ``make
checks`` fails.

8 Switched-well channel
=======================

8.1 Design
----------

channel_switched is the channel that the sizing study chose (candidate
a3_drivers, doc/studies/channel_sizing.rst, section 10), drawn with its
wells. Its front end is that of section 1, and its T-switch is the cell
tswitch_switched (cells/sky130/tswitch_switched.yaml). The sequencer
drivers stay in amux4, so every line of the T-switch is a port.

Each series gate stands in wells of its own. The NMOS of TG1 and TG2 are
each in an isolated p-well over deep n-well (body nets BN1 and BN2), and
the PMOS of each in a switched n-well (BP1 and BP2). Each well holds two
node switches of its type, one for its own body and one for the other
well of the same gate, so the node switches sit in the wells of their
gate as the study's schematic has them. The rail switches and the shunts
stand in fixed wells. The antiphase dummies on OUT stand in wells of
their own whose body is OUT.

The ports are listed below. The body nets are labelled on their tracks
without pins, for probes.

==============  =======  ============================================
Port            Layer    Function
==============  =======  ============================================
IN              met2     pad node (channel) or T-switch input
M               met2     middle node, for testbenches
OUT             met2     common output
T1, T1B         met3     TG1 gates, NMOS and PMOS
SH, SHB         met3     shunt gates, NMOS and PMOS
T2, T2B         met3     TG2 gates, and the antiphase dummies' gates
BR, BRB         met3     rail switches, high and low while the channel
                         is open
BC, BCB         met3     node switches, high and low while the channel
                         is closed
VDD, VSS        met2     supplies
==============  =======  ============================================

8.2 Devices
-----------

The sizes below are written in cells/sky130/channel_switched.yaml and
tswitch_switched.yaml, and equal those of the study's schematic, apart
from the series devices, which are drawn whole instead of in two halves.

===========  =========  ========  =======  =======  =====================
Device       Model      Finger W  L        Fingers  Well
===========  =========  ========  =======  =======  =====================
tg1_n        nfet_01v8  7.0 um    0.15 um  200      p-well BN1
tg1_p        pfet_01v8  7.0 um    0.15 um  200      n-well BP1
tg2_n        nfet_01v8  7.0 um    0.25 um  14       p-well BN2
tg2_p        pfet_01v8  7.0 um    0.25 um  22       n-well BP2
dummy_n      nfet_01v8  7.35 um   0.25 um  6        p-well on OUT
dummy_p      pfet_01v8  7.35 um   0.25 um  6        n-well on OUT
shunt_n      nfet_01v8  2.0 um    0.15 um  2        substrate
shunt_p      pfet_01v8  2.0 um    0.15 um  2        n-well at VDD
body_rail_n  nfet_01v8  0.84 um   4.0 um   1        substrate, 2 of them
body_rail_p  pfet_01v8  0.84 um   4.0 um   1        n-well at VDD, 2
body_node_n  nfet_01v8  0.84 um   4.0 um   1        p-wells, 2 in each
body_node_p  pfet_01v8  0.84 um   4.0 um   1        n-wells, 2 in each
===========  =========  ========  =======  =======  =====================

Every device has edge dummies with their gates on the body of their
well. Because TG2 has an even finger count, both of its ends are on M,
and no TG2 dummy touches OUT. The antiphase dummies have every diffusion,
their edge dummies' gates and their well on OUT.

8.3 Wells and rings
-------------------

The well generator (embrik/layout/wells.py) draws the members of one
well side by side and closes a body tap ring on the body net around
them, with every dummy gate strapped to it. An isolated p-well is then
enclosed by an n-well annulus as wide as its two overlaps of the deep
n-well (0.40 um outside and 1.03 um inside, 1.43 um in all), which
carries an n-tap ring at VDD, and then by a p-tap ring at VSS. A switched
n-well is enclosed by a p-tap ring at VSS. Devices in fixed wells keep
the single ring of the attempt 1 cells.

Blocks are spaced by the kit's well rules, read from the kit table: 6.3
um between deep n-wells, 4.5 um from a deep n-well to an n-well on
another net, and 1.27 um between n-wells. The front end stands 4.5 um
left of the T-switch for the same reason.

8.4 Layout
----------

The blocks stand in two rows on either side of a channel of nine met2
tracks (VSS, BN1, BN2, IN, M, OUT, BP1, BP2, VDD), with IN, M and OUT 1.0
um wide. The lower row holds TG1's NMOS, the NMOS shunt, TG2's NMOS, the
PMOS dummy and the NMOS rail switches, and is mirrored, so that in both
rows the source and drain straps and the ring sides face the channel and
the gates face outward. A block's row follows its first gate line, so
T2 (TG2's NMOS and the PMOS dummy) and T2B (TG2's PMOS and the NMOS
dummy) each stay in one row. Met3 strips join the straps and the ring
sides to their tracks, one for every 5 um of strap, and met2 strips carry
each gate to one met3 bus per line outside its row. The T-switch is
10640 um2 and the channel 12039 um2. ``make plots`` writes a picture of
each to build/sky130/NAME/NAME.png.

8.5 Layout checks
-----------------

``make checks`` runs the dummy and ring checks on both cells. Every
series gate has 4 dummy gates on each side at its own length, which
gives 2.005 um of dummy diffusion for TG1 and 2.405 um for TG2. The node
switches in a series gate's well are measured with it and list under its
name, with 4.565 um each side. The ring check reads the net of every
ring from the metal and its labels, and finds each switched p-well in
its body ring, the n-tap ring at VDD and the p-tap ring at VSS, and each
switched n-well in its body ring and the p-tap ring at VSS. A body ring
is never taken as a guard.

8.6 Figures
-----------

The figures below were taken on commit eb82196 on 2026-12-26, with the
channel built by ``make cells``. Extracted figures use the netlist with
wire and contact resistance that signoff extracts from the channel's
layout. Ron comes from ``signoff run signoff/amux4_sky130.toml``, row
ron_channel, and every other extracted or schematic figure from
``signoff sim studies/channel_sizing/channel_drawn_sky130.toml``, with
``--schematic`` for the schematic. Each table names the run folders under
build/studies/channel_sizing/runs/.

The ron bench (benches/ron_channel.sp) sweeps the input from 0 to VDD in
three passes that narrow around the peak, with OUT 10 mV below the
input, and prints the largest resistance. The schematic figures are from
run channel_drawn-ron-schematic.

=========  =============  =============  ==========================
Corner     Schematic      Extracted      Extracted against 2000 ohm
=========  =============  =============  ==========================
tt         411.3 ohm      458.4 ohm      met
ss_cold    1867.2 ohm     1912.5 ohm     met, 4.4 % margin
ss_hot     505.3 ohm      551.3 ohm      met
ff_hot     313.2 ohm      362.3 ohm      met
ff_cold    335.2 ohm      383.5 ohm      met
sf         421.3 ohm      468.1 ohm      met
fs         403.5 ohm      450.9 ohm      met
=========  =============  =============  ==========================

Extraction adds 45 to 49 ohm at every corner, which is the resistance of
the wiring between the pad node and OUT.

The leakage deck (studies/channel_sizing/benches/leak_channel.sp) holds
the channel open with OUT at one rail and IN at the other, and prints
the current into OUT. The table below gives the row's condition, 27 C at
every corner, from runs channel_drawn-leak27-schematic and
channel_drawn-leak27-extracted. At 27 C the hot and cold corners of one
process corner are the same case.

===============  ======================  ======================
Corner           Schematic, high / low   Extracted, high / low
===============  ======================  ======================
tt               9.38 / 1.49 pA          9.40 / 1.49 pA
ss_cold, ss_hot  5.51 / 0.31 pA          5.47 / 0.31 pA
ff_hot, ff_cold  16.12 / 6.50 pA         16.15 / 6.59 pA
sf               22.82 / 1.49 pA         22.86 / 1.49 pA
fs               4.14 / 1.49 pA          4.16 / 1.50 pA
===============  ======================  ======================

At each corner's own temperature (runs channel_drawn-leak-schematic and
channel_drawn-leak-extracted) the channel leaks 578.2 pA with OUT high at
ff_hot, 85 C, in both netlists, and 223.3 pA at ss_hot. With OUT low the
extracted channel reads 80.8 pA at ff_hot against 57.1 pA on the
schematic. Three open channels of amux4 at these figures would miss the
stretch row leakage_hot (200 pA at 85 C), which is not a binding row.

The charge deck (studies/channel_sizing/benches/qinj_channel.sp) closes
and opens the channel with ideal ramps in the body order, with IN at 0,
VDD/2 and VDD, and prints 10 pF times the largest excursion of OUT from
its level before each edge. The schematic figures are from runs
channel_drawn-qinj-schematic (tt, ss_cold, ff_hot) and
channel_drawn-qinj-schematic-rest (the other four), and the extracted
ones from channel_drawn-qinj-extracted (six corners, read from each
corner's log because the run was stopped before fs) and
channel_drawn-qinj-extracted-fs. Each cell gives the closing and the
opening edge.

=========  ========================  ========================  ========================
Corner     IN at 0                   IN at VDD/2               IN at VDD
=========  ========================  ========================  ========================
Schematic
---------------------------------------------------------------------------------------
tt         16.7 / 27.8 fC            15.6 / 30.9 fC            29.0 / 36.6 fC
ss_cold    18.2 / 18.7 fC            12.9 / 27.9 fC            27.9 / 33.1 fC
ss_hot     13.1 / 26.5 fC            17.9 / 23.0 fC            33.5 / 37.7 fC
ff_hot     14.9 / 29.0 fC            13.2 / 29.2 fC            25.4 / 28.2 fC
ff_cold    21.0 / 26.4 fC            14.1 / 38.6 fC            28.9 / 31.9 fC
sf         17.0 / 27.5 fC            15.2 / 32.7 fC            27.5 / 38.0 fC
fs         16.5 / 28.3 fC            17.4 / 27.5 fC            30.6 / 33.6 fC
Extracted
---------------------------------------------------------------------------------------
tt         22.5 / 34.5 fC            50.5 / 52.2 fC            103.8 / 107.4 fC
ss_cold    24.0 / 24.7 fC            41.7 / 50.8 fC            96.8 / 85.1 fC
ss_hot     18.6 / 30.7 fC            49.5 / 47.1 fC            100.7 / 101.3 fC
ff_hot     21.0 / 34.6 fC            53.3 / 51.5 fC            107.9 / 107.4 fC
ff_cold    28.1 / 30.9 fC            51.3 / 58.8 fC            117.1 / 110.8 fC
sf         22.6 / 33.3 fC            49.4 / 53.2 fC            105.3 / 108.5 fC
fs         23.0 / 34.4 fC            51.6 / 50.3 fC            103.7 / 103.6 fC
=========  ========================  ========================  ========================

The extracted channel injects 64 to 85 fC more than its schematic with
IN at VDD, 20 to 27 fC more at VDD/2 and 4 to 7 fC more at 0, so the
added charge follows the input level. Its worst figure is 117.1 fC at
ff_cold, against 38.6 fC for the schematic at the same corner. It comes
from 47.5 fF of capacitance between M and OUT in the extraction. When
the channel opens, M falls from the input level to VSS through the shunt
while OUT floats, and OUT follows by 47.5 fF / 10 pF of that swing, a
held step of 94 fC with IN at 1.98 V. The closing edge sees the same
step in the other direction until TG2 conducts. Two runs at ff_hot with
IN at VDD, on scratch copies of the configuration that are not kept,
show the cause. The extraction with capacitance only reads 108.1 fC, as
with resistance, and OUT in that run steps from 1.9807 V to 1.9722 V
when M falls (8.5 mV, 85 fC). The schematic with a 47.46 fF capacitor
added between M and OUT reads 118.1 fC, against 28.2 fC without it.

Of the 47.5 fF, 41.6 fF grows with TG2's width (doubling both TG2
devices gives 89.1 fF), about 0.165 fF per um of TG2, and the rest is
the wiring of the channel. The kit's Magic extraction couples each
source and drain column of TG2, in li and met1 along the whole finger,
to the diffusion and metal of the other node across the gate. A form of
the MOS generator that keeps met1 only under each column's via to its
strap halves the coupling (24.0 fF, 0.074 fF per um of TG2), and spacing
the M and OUT tracks further apart changes nothing. Even then TG2 at its
present 252 um gives about 47 fC at VDD, so the charge row cannot be met
by a faster or better matched line alone, nor by a narrower TG2 at the
ron limit. This is design review DR34, and the charge row of amux4 stays
in signoff/pending with it. These generator trials were run on scratch
copies and are not in the product.

The extracted charge runs are slow, because the netlist holds 23073
wiring resistors: about 16 minutes a corner on one core, against 5
seconds for the schematic and for the extraction with capacitance only.

8.7 Faults
----------

The faults of the switched channel run in ``signoff run
signoff/amux4_sky130.toml`` beside those of amux4. On commit eb82196
all four were caught.

=====================  ==================================================  ==========================================
Fault                  Change                                              Result
=====================  ==================================================  ==========================================
narrow_series_channel  TG1 and TG2 fingers of the channel, NMOS and        ron_channel 4011.6 ohm at ss_cold, against
                       PMOS, cut from 7.0 to 2.335 um                      2000 ohm
ring_gap_body          left side of the body ring of TG2's p-well cut      ``make checks`` prints ring check: FAIL
ring_gap_deep          left side of the n-tap ring over TG2's deep n-well  ``make checks`` prints ring check: FAIL
                       cut
ring_gap_outer         left side of the p-tap ring at VSS around TG2's     ``make checks`` prints ring check: FAIL
                       p-well cut
=====================  ==================================================  ==========================================

The specification asks narrow_series to fail the ron row. amux4's ron
row still fails without the fault, because amux4 is attempt 1, so that
fault catches nothing until amux4 is drawn with this channel, and
narrow_series_channel holds the channel's own row ron_channel instead.
