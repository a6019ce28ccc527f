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
