.. ---------------------------------------------------------------------
.. sizes.rst: size cases of the generators, SKY130
.. ---------------------------------------------------------------------

==========
Size cases
==========

1 Design
========

The generators draw every size that a cell description accepts, and the
description refuses every size that they cannot draw. Both read the same
limits: the minimums and model bins of the kit table, and the needs of
each device generator, collected in embrik/layout/limits.py. The README
lists the limits for SKY130. Every vertex is snapped where it is computed,
and the drawing canvas refuses a shape with a vertex off the 0.005 um
grid, so a half-grid midpoint fails the build instead of the DRC.

The size cases in tests/cases/sizes/ hold each builder at the edges of
these limits. ``make`` builds them beside the cells, and
signoff/sizes_sky130.toml runs them through DRC, LVS and extraction. Its
one bench (benches/sizes.sp, written by benches/sizes.py) holds IN of each
extracted case at half the supply and OUT 10 mV below it, and reads the
current into OUT with the switch closed and open. The ratio must be at
least 1000 at tt, ss_cold and ff_hot, so a short from IN to OUT or a gate
that never reaches its switch fails.

2 Cases
=======

The cases below are built and signed off.

==========================  ================  ============================================
Case                        Builder           Sizes
==========================  ================  ============================================
tswitch_narrowest           tswitch           every MOS at the least finger of 0.84 um
tswitch_odd_grid            tswitch           fingers of 0.845, 1.115, 2.005 and 3.335 um,
                                              gates of 0.155 to 0.175 um, 1 to 7 fingers
tswitch_widest              tswitch           TG1 at the widest finger of 100 um
tswitch_long                tswitch           gates of 0.25 and 0.5 um in 7 um fingers
tswitch_longest_gate        tswitch           gates of 1 to 8 um, one dummy a side
channel_res_0p35            channel           res_xhigh_po of 0.35 um at the least body
                                              of 0.51 um
channel_res_0p69            channel           res_xhigh_po of 0.69 um
channel_res_1p41            channel           res_xhigh_po of 1.41 um
channel_res_2p85            channel           res_xhigh_po of 2.85 um
channel_res_5p73            channel           res_xhigh_po of 5.73 um
channel_narrowest           channel           clamp stripes of 0.29 by 0.29 um, the least
                                              resistor and MOS
channel_supply_offset       channel           supply ring sides less than a via2 pitch
                                              apart in height, from a random size draw
channel_wide_clamps         channel           clamp stripes of 40.005 and 25 um at odd
                                              grid lengths, a 10.005 um resistor body
channel_plan                channel           the sizing study's starting point: TG1 of
                                              200 fingers of 7 um, TG2 of 14 and 21
                                              fingers at 0.25 um
tswitch_switched_chosen     tswitch_switched  switched wells at the chosen sizes of
                                              tswitch_switched.yaml
tswitch_switched_narrowest  tswitch_switched  switched wells with every MOS at one
                                              finger of 0.84 um, the body switches at
                                              the least length of 0.5 um
amux4_narrowest             amux4             the least sizes, one finger a half
amux4_odd_grid              amux4             odd grid widths and a 1.41 um resistor
==========================  ================  ============================================

The cases below are refused, each with one line that names the file, the
key and the reason. tests/test_sizes.py holds each message.

=========================  ==================================================
Case                       Refused because
=========================  ==================================================
amux4_odd_fingers          7 fingers on a series switch, which the ABBA row
                           splits into two equal halves
tswitch_under_generator    a 0.835 um finger, under the two met2 straps
tswitch_over_widest        a 100.005 um finger, past the last model bin
tswitch_over_longest       a 100.005 um gate, past the last model bin
channel_short_diode        a 0.2 um clamp stripe, which holds no contact
channel_short_resistor     a 0.505 um resistor body, which Magic reads as
                           under poly.1a
channel_resistor_fingers   a resistor of two bodies
channel_resistor_width     a 1.4 um resistor, a width the kit does not model
tswitch_wrong_kind         a PMOS where the cell needs an NMOS
tswitch_extra_device       a device that the cell does not use
channel_missing_clamp      no p+ clamp
tswitch_bad_name           a name that cannot name a cell
=========================  ==================================================

3 Results
=========

The results below come from ``bash .ci/run`` on a clean clone of commit
605c82f, run on 2026-12-25, whose ``signoff run
signoff/sizes_sky130.toml`` ended SIGNOFF PASS. Every case passed DRC in
the kit's KLayout deck and in Magic's full rules, LVS with pins and device
sizes, and extraction. ``make checks`` in the same run passed the dummy
and ring checks on every case. The ratio column gives the least ratio of
closed to open current over tt, ss_cold and ff_hot, with its corner.

======================  ============  ===========  ====================
Case                    Area (um2)    Wiring (fF)  Least ratio
======================  ============  ===========  ====================
tswitch_narrowest       214.3         34.3         71900 at ff_hot
tswitch_odd_grid        349.3         55.0         9370 at ss_cold
tswitch_widest          4559.5        512.2        2.46e6 at ff_hot
tswitch_long            663.1         118.4        150000 at ff_hot
tswitch_longest_gate    836.5         97.7         18800 at ff_hot
channel_res_0p35        1003.7        141.6        5240 at ff_hot
channel_res_0p69        1082.3        142.1        3030 at ff_hot
channel_res_1p41        1082.3        142.4        6110 at ff_hot
channel_res_2p85        1082.3        142.7        11500 at ff_hot
channel_res_5p73        1082.3        143.6        20100 at ff_hot
channel_narrowest       424.3         44.4         74200 at ff_hot
channel_supply_offset   1940.1        147.1        43700 at ff_hot
channel_wide_clamps     4484.4        315.4        2660 at ff_hot
channel_plan            3292.8        1010.0       117000 at ff_hot
amux4_narrowest         4605.2        814.4        14300 at ff_hot
amux4_odd_grid          13052.7       1357.3       7550 at ss_cold
======================  ============  ===========  ====================

The same CI run took 420 s, against 336 s for a clean clone of 73f1496,
the commit before the size cases, on the same machine.

The two switched-well cases were added later and come from ``signoff run
signoff/sizes_sky130.toml`` on commit eb82196, run on 2026-12-26, which
ended SIGNOFF PASS in 78 s while other runs shared the machine. Their
closed resistance at mid supply is listed as well, because the chosen
case is the T-switch of the drawn channel.

==========================  ==========  ===========  ================  =======================
Case                        Area (um2)  Wiring (fF)  Least ratio       Closed resistance (ohm)
==========================  ==========  ===========  ================  =======================
tswitch_switched_chosen     10639       2006         1.08e6 at ff_hot  44.0 tt, 105.1 ss_cold,
                                                                       28.3 ff_hot
tswitch_switched_narrowest  2798.2      289.6        167800 at ff_hot  8205 tt, 47384 ss_cold,
                                                                       4380 ff_hot
==========================  ==========  ===========  ================  =======================

The bench's ratio is compared in tests/test_sizes.py with a stand-in
switch of 1 kohm closed and 1 Gohm open, for which it must print 1e6, and
with one that never closes, for which it must print 1.
