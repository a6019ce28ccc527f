.. ---------------------------------------------------------------------
.. design_review.rst: amux4 plan faults and what covers them
.. ---------------------------------------------------------------------

=============
Design review
=============

This document holds every fault found in the amux4 plan (the embrik
architecture) and what became of it. The plan's review before design work
found eleven faults, DR1 to DR11 of the design review of the plan, and the
plan was fixed as stated there. A second review of the plan raised three
more cases, two of which were run as short schematic decks on SKY130.
Later reviews found DR12 to DR16 in the revised plan, DR17 to DR21 in the
SG13G2 guard with tracking off-gates, DR22 to DR26 in the SKY130
switched-body sequencer of step 6 and DR27 to DR33 in its matched TG2
lines, the drawn switched channel gave DR34, attempt 4's lines DR35 to
DR39, and the review of the shunt's rate and of DR34 DR40 to DR48, which
split TG2 at a held node G (DR46). The project stands at step 7 of the
architecture, section 8. The
tswitch, channel and amux4 cells of attempt 1 are drawn and pass DRC, LVS
and extraction in the sign-off runs, with the size cases of step 4, and
every bench of step 5 runs on the extracted amux4. The switched-body
channel chosen in step 6 is drawn alone as channel_switched, and amux4
with switched bodies is still a schematic. Most rows therefore name the
later step that will cover them.

1 Findings of the plan's review
===============================

The findings are listed below. Their figures come from the decks of the
design review of the plan, section 1, which ran on bare kit devices with
ideal drivers and no layout.

.. list-table:: Table 1. Findings DR1 to DR11
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - SKY130 ff, 27 C, 1.98 V, inputs low and OUT high. An NMOS shunt to
       a guard at 1.975 V lets M sag to 1.742 V, and TG2 then leaks 840 pA
       per channel (3.4 nA for four, limit 200 pA).
     - serious
     - Attempt 3 ties the inner node of a split TG2 to the guard through a
       CMOS shunt, and the follower is budgeted for the leakage it carries
       (architecture, sections 3.4 and 3.5).
     - The leak bench of step 5 runs on the drawn attempt 1 at ff and
       27 C, in both directions, in every sign-off run. Attempt 3 is
       measured in steps 6 and 7 on SKY130 and in step 10 on SG13G2.
   * - DR2
     - SG13G2 ff, 27 C, 1.32 V, far side 5 mV from OUT. Gate tunnelling of
       TG2's NMOS puts 6.0 pA per um on OUT, about 410 pA for four
       channels of 17 um even with a perfect guard.
     - serious
     - Tunnelling is a term of the leakage budget, TG2's NMOS is capped
       near 8 um and the guard must hold M within about 1 mV of OUT. The
       row is expected to end out of reach on SG13G2 unless attempt 3
       meets it (architecture, section 3.2).
     - Not built yet. Step 10, SG13G2 sizing study and leak bench on
       amux4_sg13g2.
   * - DR3
     - SKY130 ff, 27 C, OUT low and inputs high, perfect guard. The drain
       to well current of TG2's PMOS is 26 pA per 100 um in wide fingers
       and 91 pA in 5 um fingers, and a probe at the far node misses it.
       The models change bin at W = 7 um.
     - serious
     - Leakage is read at OUT in both directions on the fingered device as
       drawn, and TG2's length and finger width follow from this floor
       (architecture, sections 3.1 and 3.2).
     - The leak bench of step 5 reads OUT in both directions on the
       extracted netlist of the drawn attempt 1 in every sign-off run. The
       sized TG2 is measured in steps 6 and 7.
   * - DR4
     - SKY130 tt, 100 um gates, input at 0 V, opening edge. TG1 opening
       first injects 312 to 342 fC and TG2 first 160 to 177 fC (limit
       50 fC). A closing channel that shares a discharged M with OUT gives
       316 to 453 fC.
     - serious
     - Separate gate lines and a sequencer per channel, with TG2 last to
       close and first to open. TG2 is narrow with slow edges, antiphase
       dummies on OUT are tried, and charge limits TG2's width in the
       sizing study (architecture, sections 1.1, 3.3 and 3.4).
     - The sequencer of amux4 drives the three gate lines in this order,
       and the seq bench holds each step and the break-before-make gap to
       at least 1 ns at every corner on the extracted block. The qinj
       bench of step 5 runs at 0, VDD/2 and VDD on every edge of the drawn
       attempt 1 in every sign-off run. The sized TG2 is measured in steps
       6 and 7.
   * - DR5
     - SKY130 ff_hot, S1 = S0 = 1, EN high. 9 um of off pfet_01v8 at
       L = 0.15 um leaks 510 nA, which with a 500 nA follower passes the
       1000 nA limit.
     - serious
     - Logic, body switches and mirrors use L of 0.5 um or more on SKY130,
       and the supply budget is a table per item (architecture, sections
       1.2 and 3.5).
     - The decoder and sequencer gates are drawn at L of 0.5 um or more
       (tests/test_logic.py checks every transistor). The supply bench of
       step 5 runs at ff_hot on every address of the drawn attempt 1 in
       every sign-off run. The body switches and line drivers of the sized
       channel are measured in steps 6 and 7.
   * - DR6
     - SKY130 tt, pad 2 at -0.5 V with every shunt on one guard. The
       follower would need 73 uA, the guard falls to -0.38 V and the
       selected OUT moves by 32 mV (53 mV at ff_hot).
     - serious
     - M keeps its own shunt to VSS and only the inner node of TG2 is
       guarded, so an overdriven pad cannot drag the guard (architecture,
       section 3.4).
     - Not built yet. Step 11, crossings run with a pad driven 0.5 V
       beyond each rail.
   * - DR7
     - With amux4_sky130:spec pending as a whole because leakage failed,
       ron at 3517 ohm still gave SIGNOFF OPEN and exit 0. Narrowed to the
       leakage item, the same run gave SIGNOFF FAIL and exit 1.
     - serious
     - Pending rows name single items, and the locked list holds item rows
       for spec and faults (architecture, section 6).
     - signoff/pending, whose rows name single items, printed by CI on
       every run. The decap spec rows stand whole until the decap bench
       names them in step 8.
   * - DR8
     - On a clean clone, make and pytest run before the sign-off run, so
       the datasheet and the Verilog-A model have no figures and the
       model's test has no model.
     - serious
     - Those views are built after ``signoff run`` in .ci/run, from that
       run's report.json and values.csv (architecture, section 6).
     - Not built yet. Step 11, .ci/run building those views after the
       sign-off run on a clean clone.
   * - DR9
     - Channel 0 open with M0 shorted to OUT. The shunt ties OUT to VSS
       through about 390 ohm, so the faulted channel isolates 159 dB
       against 254 dB clean. 60 dB would need about 400 fF of wiring
       coupling.
     - serious for the release
     - None in the design, because it must not be weakened to catch a
       fault. The fault is planted, and if it does not catch it stays a
       listed miss with this analysis and blocks the release. Attempt 3
       may let it catch (architecture, section 7).
     - The fault mid_short_iso is a [[fault]] entry in
       signoff/amux4_sky130.toml that must fail spec:isolation, and the ac
       bench of step 5 runs on the drawn attempt 1 in every sign-off run.
       Whether the fault catches is recorded in doc/amux4.rst. Attempt 3
       is measured in steps 6 and 7.
   * - DR10
     - res_xhigh_po reads 1.37 times its tt value at ss_cold, so beside two
       700 ohm gates the series resistor can be at most about 365 ohm at
       tt.
     - minor
     - Stated in the resistor budget (architecture, section 3.1).
     - The channel's resistor is 315 ohm at tt by the kit model
       (tests/test_channel.py), and the ron bench runs on the extracted
       channel at ss_cold in every sign-off run.
   * - DR11
     - SG13G2 at 3000 ohm. 5 MHz needs under 10.6 pF in all, which leaves
       under 0.6 pF of OUT wiring and switch capacitance beside the 10 pF
       load.
     - minor
     - Stated in the bandwidth budget (architecture, section 3.6).
     - Not built yet. Step 10, ac bench on the extracted amux4_sg13g2.

2 Second review of the plan
===========================

The second review raised the three cases below. Cases 2 and 3 were run as
schematic decks on SKY130 (studies/review2/tg_width.sp and
studies/review2/ron_level.sp). Case 1 concerns the guard and its
follower, which do not exist yet, so no simulation could show it and none
was run. No case was run on SG13G2.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 45 15 35

   * - Case
     - Failing case
     - Outcome
     - Reason
   * - 1
     - The SG13G2 guard must hold its node within about 1 mV of OUT to
       meet 200 pA, but leakage is signed off only at process corners,
       where the follower is matched. A follower with 0.3 mV systematic
       and 2 mV sigma offset passes the corners while about 60 % of dies
       exceed 200 pA.
     - not built yet
     - No guard or follower exists before step 10. The 60 % follows from
       a normal offset, since P(abs(0.3 mV + z 2 mV) > 1 mV) = 0.62 for z
       of unit sigma.
   * - 2
     - TG2 keeps rail bodies in every attempt of the sizing study. A
       rail-bodied 10 um gate reads 121 kohm at ss_cold, so TG2 alone
       needs about 605 um for 2000 ohm. At L = 0.5 um such a gate leaks
       about 330 pA per channel and holds about 1000 fC against 50 fC.
     - still open, listed
     - The deck confirms the case, since TG2 alone would need about 745 um
       for 2000 ohm with rail bodies against about 37 um with tied bodies.
       The drawn tswitch is attempt 1 with rail bodies and misses ron at
       ss_cold. The fix belongs to the sizing study of step 6, and the
       rows spec:ron and study:channel_sizing in signoff/pending hold the
       case.
   * - 3
     - The bandwidth bench names no DC input level, so its AC source sits
       at 0 V, where Ron may be half of its peak near mid-supply, and the
       bench can miss the worst bandwidth.
     - not built yet
     - The ac bench of step 5 did not exist then. The deck confirms the
       case, since a bandwidth read at 0 V is 24 times too high at tt and
       about 1900 times at ss_cold.

The figures below were printed by studies/review2/run.sh, run on
2026-12-25 with the decks of commit 99e7bc6, which no later commit has
changed. Every gate is built from 5 um fingers at L = 0.15 um unless
stated, and the decks carry no junction areas or layout parasitics.

.. list-table:: Table 3. Peak Ron of one transmission gate, ss, 1.62 V, -40 C (tg_width.sp)
   :header-rows: 1
   :widths: 20 20 30 30

   * - Width
     - Bodies
     - Peak Ron
     - Input at peak
   * - 10 um
     - rails
     - 149.0 kohm
     - 0.91 V
   * - 100 um
     - rails
     - 14.90 kohm
     - 0.91 V
   * - 300 um
     - rails
     - 4.97 kohm
     - 0.91 V
   * - 600 um
     - rails
     - 2.48 kohm
     - 0.91 V
   * - 600 um, L = 0.5 um
     - rails
     - 38.7 kohm
     - 0.99 V
   * - 10 um
     - input
     - 7.49 kohm
     - 0.95 V
   * - 100 um
     - input
     - 749 ohm
     - 0.95 V
   * - 600 um
     - input
     - 125 ohm
     - 0.95 V

Ron scales as 1/W, so 2000 ohm for one gate alone takes 745 um with rail
bodies and 37 um with bodies tied to the input. No rail-bodied width in the
sweep reaches the budget, and the channel must also carry TG1 and the
series resistor. The 5 um fingers read 149 kohm for 10 um where the single
10 um device of the architecture, section 3.1, reads 121 kohm, because the
models change bin at W = 7 um. The case's 605 um is therefore low. Its
leakage and charge figures for such a gate were not simulated.

The gate pair below has the sizes of cells/sky130/tswitch.yaml (TG1 40 um,
TG2 20 um, rail bodies, shunt off) and drives 10 pF plus 1 pF of OUT
wiring.

.. list-table:: Table 4. Ron and bandwidth of the tswitch gate pair against input level (ron_level.sp)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, 1.62 V, -40 C
     - tt, 1.8 V, 27 C
   * - Ron at 0 V
     - 56.6 ohm
     - 56.8 ohm
   * - Ron at VDD
     - 315 ohm
     - 249 ohm
   * - Peak Ron
     - 111.3 kohm
     - 1365 ohm
   * - Input at peak
     - 0.91 V
     - 1.02 V
   * - Bandwidth at 0 V, 11 pF
     - 253.9 MHz
     - 253.0 MHz
   * - Bandwidth at the peak level, 11 pF
     - 0.133 MHz
     - 10.45 MHz
   * - Single-pole estimate at the peak level
     - 0.130 MHz
     - 10.60 MHz

The peaks lie within 2 % of the extracted tswitch in the tswitch
datasheet, section 5 (112980 ohm and 1362 ohm). The AC runs agree with
the single-pole estimate from Ron to within 3 %. With these sizes the
bandwidth at ss_cold is far under 5 MHz for the same reason that ron misses there.

The cases leave the rules below for the descriptions of parts not yet
built. Each rule is written into its description in the step named.

.. list-table:: Table 5. Rules from the second review
   :header-rows: 1
   :widths: 20 10 70

   * - Description
     - Step
     - Rule
   * - guard and follower
     - 10
     - Every design with the guard runs the leak bench over 30 fixed-seed
       mismatch samples at ff, 27 C, in both directions, and the worst
       magnitude must not exceed 200 pA. The row is a spec row of the
       block's own configuration (``samples = 30``,
       ``corners = ["ff_hot"]``, ``at = {temp = 27}``), so ``signoff run``
       judges it and CI fails when it fails. A trial row of this form
       passed ``signoff validate``. The locked pending list has no row for
       it, so the row must be met when the guard is added. Until then the
       reason of the leakage row in signoff/pending carries the case.
   * - channel sizing study
     - 6, 10
     - Attempts 2 and 3 switch the bodies of TG2 as well as those of TG1.
       The charge that TG2's body switching couples into OUT is counted
       against the 50 fC of the charge row. Every attempt is sized on a
       schematic netlist at ss_cold, in 5 um fingers as drawn, before it
       is drawn. This changes the architecture, section 3.4, so the change
       gets the same review as the plan before step 6 starts.
   * - ac bench
     - 5
     - The bandwidth is measured at several DC input levels from 0 to VDD,
       among them the level where the ron sweep peaks at that corner, and
       the lowest bandwidth of each channel is printed.

3 Review of the revised plan
============================

The plan was revised after attempt 1 was drawn and measured (ron
113 kohm at ss_cold on the extracted amux4) and after case 2 of the
second review. Both series gates now have switched bodies,
the sequencer drives body lines, SG13G2 splits TG2 around a guarded node,
every half of a channel stands in its own wells, generators name rules by
role, and every size that a description accepts must draw clean. The
design review of the plan, section 3, gives five faults in the revised
plan, worked with short ngspice decks on bare devices. The gmin case was
run again on one device, a 7 um nfet_01v8 at L = 0.25 um at ff, 27 C and
1.98 V, which reads 3.56 pA with the default gmin and 1.58 pA with
1e-16 S. No limit was eased.

The findings and what covers them are listed in Table 6.

.. list-table:: Table 6. Findings DR12 to DR16
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR12
     - SG13G2 ff_hot, 1.32 V, EN high, inputs at VDD. The guard holds G
       of the three open channels at 1.32 V while their shunts hold M at
       0 V. Each 160 um TG2a at minimum L then leaks about 1.0 uA (453 nA
       in the NMOS, 544 nA in the PMOS), so the follower must source
       about 3 uA. The budget allowed 600 nA for the follower and the
       supply row is 1000 nA.
     - serious
     - Every schematic attempt also runs the supply bench at ff_hot. A
       feasibility run showed that a longer NMOS leaks more on SG13G2
       (594 to 4108 nA per 160 um from L = 0.13 to 0.5 um at ff_hot).
       TG2's PMOS devices at L = 0.5 um free enough of the ron budget for
       TG2a's NMOS to shrink to 10 um. The guard then carries 204 nA for
       four channels and the supply reads 738 nA. Attempt 3 takes that
       split (architecture, sections 3.4 and 3.5).
     - Not built yet. Step 10, supply bench at ff_hot on every SG13G2
       attempt, on the schematic and on the extracted amux4_sg13g2.
   * - DR13
     - SG13G2 follower. Holding 0.4 mV over 30 mismatch samples needs an
       input pair of about 1050 um2 (NMOS) or 335 um2 (PMOS). Its gate
       current at ff, 27 C (0.2 to 7 pA per um2) is more than the 45 to
       56 pA that TG2b's tunnelling leaves of 200 pA. Several pF of its
       gate on OUT take attempt 2's 5.66 MHz at ss_cold below 5 MHz
       (4.3 MHz with 3 pF). TG2b cannot be narrowed instead, because it
       is 2263 of the 2814 ohm.
     - serious
     - The follower's capacitance on OUT counts in the bandwidth budget
       (architecture, section 3.6). Attempt 3 needs no offset
       cancellation. TG2b's off-gates track the guard at about 0.2 V
       inside it, so four channels tolerate about 5 mV of offset instead
       of 0.5 mV. The follower's input pairs are thick-oxide, with no
       measurable gate current and about 0.3 pF on OUT. With an ideal
       bias reference the feasibility run read at worst 122 pA over 30
       mismatch samples at ff, 27 C and 5.67 MHz at ss_cold
       (architecture, sections 1.1, 1.2 and 3.4).
     - Not built yet. Step 10, SG13G2 sizing study with the leak bench
       over 30 mismatch samples at ff, 27 C and the ac bench with the
       follower in place.
   * - DR14
     - ngspice places 1 pS of gmin across every junction, and the
       extracted netlist holds one device per finger. At ff, 27 C four
       channels of 21 fingers read 262 pA with the default gmin and
       96 pA with 1e-16 S. Ten antiphase dummy fingers on OUT read
       39.6 pA against 0.004 pA.
     - serious
     - The leak bench sets gmin to 1e-15 S or below, prints the value
       used, and is compared once with a hand figure for a known device
       (architecture, section 2.4).
     - The leak bench of step 5 lowers gmin to 1e-15 S and prints the
       value used. tests/test_leak_bench.py compares the bench with a
       hand figure for a diode of known saturation current and a known
       resistor on a stand-in netlist. The test requires the diode to read
       its 0.10 pA within 10 %, and the same deck with the default gmin
       to read more than twice that.
   * - DR15
     - SKY130, channel closed at 0 V input. The tap ring of the PMOS well
       is tied to VDD while the body switch connects the well to M. This
       draws about 0.1 mA and holds the well at VDD, so Ron returns to
       the rail-body 113 kohm at ss_cold, and LVS sees the two nets
       merged. On SG13G2, TG2b's well on G cannot share the well of TG1.
     - minor
     - Rings are assigned by the net of the well they contact. An
       isolated p-well is ringed by its body taps, then by the deep n-well
       or NWell ring at VDD, then by a p-tap ring at VSS. A body ring
       counts as no guard, and the ring check reads the net of each ring
       (architecture, sections 1.3 and 5).
     - The ring check reads the net of each ring from the metal and its
       labels, and tests/test_rings.py holds a body ring alone, a body
       ring with its VDD ring and no VSS ring, a VSS ring innermost over
       deep n-well, rings on the wrong rail or on no named net, and a gap
       in each kind of ring. The faults ring_gap_body, ring_gap_deep and
       ring_gap_outer of signoff/amux4_sky130.toml cut each ring around
       the switched p-well of tg2_n in channel_switched. On SG13G2 it is
       not built yet (step 9).
   * - DR16
     - SG13G2. TG1 or TG2a at a third of its width raises the total ron
       at ss_cold from 2814 to about 3056 ohm, only 1.9 % over the row.
       A better attempt 3 would let the fault pass.
     - minor
     - The patch narrows every series switch of one channel to a third
       of its width (architecture, section 7).
     - On SKY130 the fault narrow_series_channel narrows TG1 and TG2 of
       channel_switched, both types, to a third of their width and must
       fail the project row ron_channel (signoff/amux4_sky130.toml). The
       amux4 patch stays a listed fault until amux4 is drawn with that
       channel, because spec:ron fails without it. Step 10 on SG13G2.

The review did not cover layout coupling, well capacitances after
extraction, body switch and sequencer timing (including whether the 1 us
charge window covers the whole sequence at ss_cold), the guard node's
charge on EN edges, latch-up with switched wells, or the CI time of the
size cases.

4 Review of the SG13G2 guard with tracking off-gates
====================================================

A feasibility run after the findings of section 3 changed SG13G2's
attempt 3. TG2b's off-gates track the guard, the follower's input pairs
are thick-oxide, and TG2's PMOS devices move to L = 0.5 um. The design
review of the plan, section 4, reran the feasibility decks with one
change per case and gives five faults. No limit was eased.

The findings and what covers them are listed in Table 7.

.. list-table:: Table 7. Findings DR17 to DR21
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR17
     - SG13G2, EN falling, inputs at VDD, 10 pF on OUT. The PMOS lines of
       TG2a and TG2b must rise to vpoff, which only a 10 nA source pulls
       up. vpoff falls from 1.20 to 0.39 V, the PMOS devices of the open
       channels turn on and OUT drops by 0.31 V. That is 3.1 pC at tt and
       7.9 pC at ff_hot with real drivers (limit 50 fC). Line drivers at
       long L leak 31 nA from vpoff at ff_hot and collapse it, which
       costs 253 uA of supply.
     - serious
     - Each opening line is driven to its rail first and then handed to
       its tracking level, which moves it in the direction its follower
       is strong. The line drivers on SG13G2 are at minimum length. The
       charge and supply benches use the real drivers (architecture,
       sections 1.1 and 3.4).
     - Not built yet. Step 10, qinj and supply benches with real line
       drivers at every corner on amux4_sg13g2. On SKY130 the same
       benches with real line drivers come in the sizing study of step 6
       and in step 7.
   * - DR18
     - SG13G2 supply. The budget is 50 + 100 + 50 + 50 + 750 = 1000 nA,
       and the guard was measured at 738 nA on an ideal 10 nA reference.
       Each nA of reference costs 32 nA at ff_hot and minimum line
       drivers add about 15 nA. At ff_hot with OUT high the supply then
       reads about 1013 nA before the reference's own branch.
     - serious
     - The study holds a stated supply margin at ff_hot before drawing.
       The supply bench contains a real reference with its start-up and
       the line drivers at every corner. The follower's fixed multiples
       of its bias are cut where the offset allows (architecture,
       sections 3.4 and 3.5).
     - Not built yet. Step 10, supply bench at every corner on the
       schematic and on the extracted amux4_sg13g2. On SKY130 the supply
       bench with real line drivers comes in the sizing study of step 6
       and in step 7.
   * - DR19
     - SG13G2 attempt 3. The 10 um NMOS of TG2a and the 4 um NMOS of
       TG2b are single fingers. Drawn as two halves for the ABBA row,
       ron rises from 2698 to 2940 ohm and bandwidth falls from 5.67 to
       5.20 MHz at ss_cold. That leaves 60 ohm and about 0.4 pF for
       extraction.
     - serious
     - The study sizes attempt 3 as drawn, in halves, with a stated
       extraction reserve on ron and bandwidth. Leakage over 30 samples
       and supply are then run again (architecture, section 3.4).
     - Not built yet. Step 10, sizing study figures on the drawn halves,
       then the ac and ron benches on the extracted amux4_sg13g2.
   * - DR20
     - One dummy gate at pitch per half over OUT's diffusion. Eight PMOS
       dummies with their gates at the off rail give 38.7 pA each with
       OUT low (310 pA). Dummies with their gates on G add 67 pA per mV
       of guard offset.
     - serious
     - A dummy over OUT's diffusion has its gate and both diffusions on
       OUT, and every leak bench contains the dummies (architecture,
       section 1.3).
     - The SKY130 attempt 1 layout has no dummy on OUT's diffusion,
       because every TG2 dummy sits on M. The leak bench of step 5 runs
       on the extracted netlist, which holds every drawn dummy.
       channel_switched has its antiphase dummies on OUT with gate,
       diffusions, edge dummies and well on OUT, and TG2's even finger
       counts put no TG2 dummy on OUT. Its one-channel leak deck runs on
       the extraction, which holds them (doc/channel.rst, section 8).
       Step 10 (SG13G2) holds the leak run over 30 samples of the
       guarded design.
   * - DR21
     - Pad 2 at -0.5 V with channel 0 closed at VDD. The 160 um TG1
       overpowers the 2 um shunt and M goes to -0.2 V. The follower then
       sources 7.5 uA through TG2a and the guard moves by 5.7 mV. The
       error of the selected channel stays under 20 uV.
     - minor
     - The plan no longer claims that M's own shunt holds M against an
       overdriven pad (the fix of DR6). The crossings run records the pad
       current, the follower current and the guard offset as rows, and
       the M shunt is sized against them or the behaviour is listed
       (architecture, section 3.4).
     - Not built yet. Step 11, crossings run.

The review did not cover layout coupling and isolation, follower
stability over mismatch and on the real guard line, a real reference and
its start-up, sequencer timing against the charge window at ss_cold,
latch-up of the isolated wells under pad overdrive, area, or the SKY130
channel.

5 Review of the SKY130 switched-body sequencer
==============================================

Step 6 drives the series gates' bodies from a sequencer of its own
(channel sizing study, section 2). Each channel has five stages (shunt,
TG1, TG2, rails, channel), each requested only while the stage before it
is fully on and the stage after it is not idle, and a channel is
selected only while every other channel's first stage is idle. This
handshake replaces the fixed delay chains of attempt 1, so the review of
the plan was repeated on it. The review read the request, the plan and a
one-page description of the change, ran short decks of its own at tt,
ss_cold and ff_hot, and found no deadlock, oscillation or false start.
It gives the five findings below, with the fixes taken into the
candidates.

The findings and what covers them are listed in Table 8.

.. list-table:: Table 8. Findings DR22 to DR26
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR22
     - "Idle" from a skewed inverter on the TG2 line switches at
       0.57 V at tt, 0.567 V at ff_hot and 0.556 V at ss_cold, because
       its threshold follows the NMOS threshold. At ff_hot with the line
       at 0.567 V, OUT at 1.98 V and M at 0, TG2 (98/147 um, L 0.25)
       still carries 100 uA, so TG1 can open and the shunt close while
       TG2 conducts. The same sense is all that keeps break-before-make.
     - serious
     - Every slow stage is sensed on a replica of its own driver into
       about 1.5 times the line's load, so the line has finished its
       swing when the replica crosses either threshold. A static
       inverter cannot reach a threshold of 10 % of VDD.
     - The qinj runs of the study on a3_drivers (channel sizing study,
       section 6), which read the window until every line has settled.
       A sequencer row for the body lines (each line at its rail before
       the next stage moves) comes with the seq bench of step 7.
   * - DR23
     - Body node switches of W 0.84, L 4 um with rail bodies have the
       dead zone of the gates they serve. At ss_cold the pair reads
       17 kohm at 0 V, 0.46 Mohm at 0.8 V and 55 Mohm at 1.0 V, so a
       0.2 pF well is 115 mV short of X after 1 us and 10 mV short after
       31 us, and TG2 reads 2.75 kohm in that time against 1.50 kohm
       with its wells settled. The DC benches solve with settled wells
       and cannot see it.
     - serious
     - The node pair of each gate sits in that gate's two switched
       wells, so its body follows the node.
     - The study's wells.sp on candidate a3_drivers at ss_cold with the
       inputs at VDD/2 (run a3_drivers-wells): the largest well offset
       is 590.9 mV 2 us after EN rises, 110.5 mV at 3 us and 0.34 mV at
       4 us, so the channel reaches its DC Ron about 4 us after a select
       edge. No bench reads Ron while the wells settle, so a transient
       Ron row stays open until step 7 (channel sizing study, section 6).
   * - DR24
     - The rail and node switches of a well overlap by the sense
       thresholds. With 0.7 us ramps a crowbar current of 57 to 234 nA
       flows from the rail to X, which moves X by up to 0.18 mV at
       ff_cold with the input at 0, 1.8 fC into 10 pF.
     - minor
     - The replica senses of DR22 start the next body stage only after
       the line has finished its swing.
     - The qinj runs of the study on a3_drivers.
   * - DR25
     - "The antiphase TG2 line" in the singular leaves open which line
       each dummy takes. A PMOS dummy on the PMOS line adds charge
       instead of cancelling it.
     - minor
     - The NMOS dummy takes T2B and the PMOS dummy takes T2.
     - tests/test_amux4_switched.py, test_dummies_are_on_out_in_antiphase.
   * - DR26
     - mult= on the kit's fet subcircuits was ignored in a deck of the
       review: 14 gave the current of 1.
     - minor
     - The netlist writer refuses m= on every instance and writes one
       instance a finger.
     - tests/test_netlist.py, the m= refusal case.

The review did not cover the line drivers' rise and fall over corners,
the well junctions to deep n-well and substrate, or layout. The study
found the first to set the charge (channel sizing study, section 7).
The review estimated the junctions' leakage as 10 fA per 1000 um2 of
p-well at 27 C and 163 pA per 1000 um2 of deep n-well at 85 C at ff,
and the candidates' netlists hold no well junctions.

6 Review of the matched TG2 lines
=================================

The channel sizing study found that T2 and T2B, driven by long-length
drivers, move at unequal rates over corners (channel sizing study,
section 7). The plan now asks for current-starved TG2 line drivers whose
limiters are mirrored from one reference (architecture, sections 1.1,
3.3, 3.4 and 3.7). One reviewer with no part in that change read the
request and the revised plan, read the feasibility results, and ran two
short decks of its own on the feasibility channel. The first deck reads
the charge that each TG2 line takes over a swing. The second runs the
open edge with ideal ramps or ideal current-limited lines, and it
reproduced the feasibility figures of 38.0 fC at ff_hot with the input
at 0 and 28.0 fC at ss_cold with the input at VDD. No limit was eased.
The review did not check the mismatch of the mirrors themselves, which
is smaller than the effect of DR27, closing edges with current-limited
lines, the bias node shared between channels, or SG13G2 by deck. The
findings below are restated from the design review of the plan,
section 5.

The findings and what covers them are listed in Table 9.

.. list-table:: Table 9. Findings DR27 to DR33
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR27
     - ff_hot. A full swing takes 530 fC on T2 and 366 fC on T2B with the
       input at 0, 334 and 361 fC at VDD/2, and 325 and 629 fC at VDD.
       The gate load of a current-starved line changes with the input, so
       the ratio of the two lines' rates moves by 2.8 times over the input
       range. Current-limited lines set for equal swings at VDD/2 at each
       corner read 88.2 fC at ff_hot with the input at 0, 65.9 fC at
       ff_hot with the input at VDD and 74.5 fC at ss_cold with the input
       at VDD, against 38.0 and 28.0 fC with ideal ramps.
     - serious
     - The rates must match along the whole ramp at every input level,
       so a line's rate must not depend on its gate load. Either a fixed
       capacitor sets the rate (the line follows a reference current into
       a MIM capacitor, or the capacitor dominates the line's load), or
       each TG2 device and its dummy of the same type get lines of their
       own, which keeps the load ratio of each pair at every input level
       (architecture, sections 1.1 and 3.3). The feasibility study of the
       SKY130 channel, section 9, reads 48.6 fC (ff_hot, input at 0) and
       77.4 fC (ss_cold, input at VDD) with current-limited lines on their
       gate loads alone, and at most 25.8 fC with a fixed 1.2 pF on each
       line and slow TG1 lines.
     - Not yet covered. The qinj bench with the real drivers of the
       attempt 4 lines at inputs 0, VDD/2 and VDD, at every corner and
       over 30 samples, on the schematic before it is drawn.
   * - DR28
     - ff_hot, input at VDD. A replica of 1.5 times T2B's load at VDD/2
       reports the line done with T2B still at 0.90 V, where TG2's PMOS
       has 1.08 V of gate drive left. Opening TG1 and closing the shunt at
       that point pulled OUT down by 1.93 V (19 pC). One inverter
       threshold cannot sense both fully on and idle, and a ramp that
       reverses halfway returns with no margin against its replica.
     - serious
     - Each replica is sized for the largest load of its line over input
       level and corner. Fully on and idle are sensed apart, each with a
       threshold for its own direction, and a ramp once started runs to
       its end before it reverses (architecture, section 1.1).
     - Not yet covered. Cases in the seq and qinj benches with an address
       change during a TG2 ramp and with an EN pulse shorter than the
       closing sequence.
   * - DR29
     - ff_hot, input at 0, matched ideal TG2 ramps of 300 ns. With TG1
       held closed the open edge reads 7.5 fC. When TG1 opens on a 2 ns
       edge, M falls to -0.32 V for about 10 ns before the shunt closes,
       and TG2's NMOS conducts with its gate at 0 V. OUT then falls by
       4.5 mV (45 fC), so TG1's edge sets most of the open-edge charge.
     - serious
     - TG1's lines ramp slowly against the time constant of the source at
       M, so TG1's charge returns to the source while TG1 still conducts.
       The qinj bench prints the extreme level of M and the share of the
       TG1 edge (architecture, sections 1.1 and 3.3). The feasibility
       study of the SKY130 channel, section 8, reads 8.2 fC at ff_hot with
       the input at 0 when TG1 ramps over 300 ns, against 39.5 fC on a
       2 ns edge.
     - Not yet covered. The qinj bench on the schematic at inputs 0 and
       VDD at ff_hot, with the extreme level of M printed.
   * - DR30
     - Power-up with EN high, or a slow reference. TG1 closes and the
       shunt opens while every TG2 gate floats, so a TG2 that is partly
       on ties the selected input to the grounded M nodes of the other
       channels. DC benches solve the lines to whatever state the
       reference takes. At ss_cold a line held only through its limiter
       (about 40 uS) was pulled from 1.62 to 1.38 V by TG1's opening edge.
     - serious
     - A static keeper clamps each TG2 line and its replica to the end
       rail once it is reached, and holds every line at its off rail
       while EN is low and during power-on. The reference has a DC
       start-up (architecture, section 1.1).
     - Not yet covered. A power-up bench (a VDD ramp with EN high and
       with EN low) that records when the reference and every TG2 line
       settle, and the leak and supply benches with the real reference.
   * - DR31
     - The switched schematic ran 1.6 us of transient in about 35 s on one
       core, about 22 s per simulated us. 24 edges at three levels take
       about 41 us, or 15 core-minutes a run. 21 corner runs and 90 sample
       runs then take about 1665 core-minutes (3.5 hours on 8 cores), and
       the extracted netlist is larger.
     - serious
     - The time and memory of the qinj run are measured on the attempt 4
       schematic before it is drawn and entered in the architecture,
       section 3.7. CPU time is cut with no edge, level, corner or sample
       dropped from ``make characterise``. ngspice chooses its own step
       between edges (checked once against a 1 ns run), each edge runs on
       its own from the DC state before it, and the sequence is shortened
       where the charge allows. CI reads every corner at every level and
       the 30 samples at the worst edge and level found at the corners,
       and lists what only ``make characterise`` reads. If that does not
       fit, the design changes and the row stays.
     - Not yet covered. The time and memory of each run are to be
       recorded in the channel sizing study.
   * - DR32
     - ff_hot. A 300 ns ramp needs 1.1 to 2.1 uA in a limiter. With mirror
       ratios near one the bias chain draws about 2.3 uA static, against
       the supply row of 1000 nA.
     - minor
     - The mirrors step the reference up by about 25 to 35 times, and the
       supply budget carries a line for the reference's static current at
       each corner (architecture, section 3.5).
     - Not yet covered. The supply bench with the real reference at every
       corner.
   * - DR33
     - SG13G2. Attempt 3 has no antiphase dummies and reads at most
       29.7 fC, and a bias path for matched lines would spend supply that
       has no margin.
     - minor
     - The matched-line rule applies only to channels with antiphase
       dummies (architecture, section 1.1).
     - None needed, because SG13G2's attempt 3 has no antiphase dummies,
       so the rule does not apply to it.

7 Findings of the drawn switched channel
========================================

Drawing the chosen channel (doc/channel.rst, section 8) and running the
study's charge deck on its extraction gave one finding on the plan that
no schematic review could see. It is listed in Table 10.

.. list-table:: Table 10. Finding DR34
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR34
     - TG2's source and drain columns couple M to OUT, 47.5 fF in the
       extracted channel, 0.165 fF per um of TG2 and 5.9 fF of wiring.
       When the channel opens, M falls from the input level to VSS
       through the shunt while OUT floats, so OUT keeps a step of
       47.5 fF times the input level. With ideal matched ramps the
       extracted channel reads 85 to 117 fC with IN at VDD at every
       corner (107.9 fC at ff_hot against 28.2 fC on its schematic).
     - serious
     - None in this change. Any order of the lines leaves the step,
       because M must reach VSS while OUT is open, so TG2's width and
       drawing set it. With 40 fC allowed for 20 % margin and about
       25 fC from the lines at best (the feasibility study of the
       SKY130 channel, section 9), the coupling may be about 7.6 fF, of which the
       wiring takes 5.9 fF today. Even at 0.074 fF per um (met1 kept
       only under each column's via) TG2 would then be about 23 um,
       against 252 um for the ron row. Attempt 4 therefore needs a
       node beside OUT that does not move when the channel opens, such
       as the guard of the SG13G2 channel (architecture, section 3.4),
       or another change of topology. That is a change of the plan and
       gets the plan's review before attempt 4 is sized.
     - The study's qinj_channel.sp on the extracted channel (runs
       channel_drawn-qinj-extracted and channel_drawn-qinj-extracted-fs,
       doc/channel.rst, section 8.6). The charge row of amux4 stays in
       signoff/pending with it.

8 Review of attempt 4's lines
=============================

Attempt 4 drives TG1 and TG2 through resistors into fixed capacitors,
senses each RC stage on a slower RC replica and latches every stage's
request (channel sizing study, section 12). One reviewer with no part in
it received the request, the plan and a one-page description of the
lines, and ran short decks of one line, its replica and an ideal sense at
tt, ss_cold, ff_hot and the two crossings. It did not simulate the
latch, the gates, the shunt and body stages, a channel or amux4, the
extraction, or SG13G2. Its five findings are listed in Table 11.

.. list-table:: Table 11. Findings DR35 to DR39
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR35
     - The senses read the replica's level alone. While a line rises,
       its replica still reads "idle" with the line 84 to 99.9 % on,
       for 0.47 us (ff_hot) to 0.74 us (ss_cold) after the request. An
       EN drop in that window reverses TG2 from about 90 %, and TG1,
       which sees TG2 idle, is released with it. While a line falls, its
       replica still reads "fully on" with the line within 1 to 4 % of
       its off rail, so EN returning there reverses TG1 and requests TG2
       at once.
     - serious
     - Each stage counts as fully on only while its latch holds it on
       and the replica reads fully on, and as idle only while its latch
       holds it off and the replica reads idle. The latch takes a new
       request only at the end that it holds.
     - tests/test_amux4_switched.py, test_rc_ramp_runs_to_its_end
       (TG2 finishes its ramp and TG1 falls after it) and
       test_rc_stage_back_on_waits_for_its_replica, both at switch
       level. No analog run of an interrupted edge yet.
   * - DR36
     - The slow replicas make the sequence long. The two RC stages take
       2.2 us at tt and 2.9 us at ss_cold to close and 3.3 and 4.2 us
       to open, and an address edge about 8 to 11 us with the body
       stages, against about 3 us in the plan, so the charge bench's
       simulated time grows about three times (DR31).
     - serious
     - None in this change. The study's qinj runs of a4_lines use 12 us
       slots. A replica about twice the line's time constant with a
       sense near 80 %, or a stated line level that the next stage
       needs, would shorten it, and issue 18's bench time takes it up.
     - The time of each qinj run of a4_lines (channel sizing study,
       section 12).
   * - DR37
     - The NAND latches have no reset, so one can start on at power-up
       and drive its line on for a microsecond or two. TG1's PMOS line
       has no capacitor to VDD.
     - serious
     - A 7 x 7 um MIM capacitor from each latch output to VSS and from
       its complement to VDD pulls the latch off while VDD rises (device
       latch_c). TG1's PMOS line follows its driver through its
       resistor once the latch is off.
     - studies/channel_sizing/benches/powerup.sp, which VDD-ramps the
       candidate with EN low and high. Its first run was on the netlist
       before latch_c.
   * - DR38
     - T2 is made about 1.6 times faster than T2B, against the plan's
       rule that each TG2 line moves at the rate of the line that
       compensates it. The skew covers dummies of 44 um each, where
       half of TG2 would be 49 um NMOS and 77 um PMOS, and cannot be
       right at every level and corner. The worst schematic figure,
       46.1 fC at ff_cold, leaves 8 % margin against the 20 % aimed for.
     - serious
     - None in this change. Issue 18 sets the dummy share again with
       equal time constants and capacitors sized to each line's load,
       as the plan asks.
     - The study's lines_fixed.sp at every corner and level (run
       lines-a4) and qinj on a4_lines.
   * - DR39
     - TG1's NMOS line ramps in 354 ns at tt with the input at 0 but
       307 to 310 ns at ff and the crossings and 164 to 220 ns with the
       input at VDD, and T2's 300 ns at the fast corners is at the
       plan's 300 ns floor. M falls to -0.127 V at ss_cold, below the
       -0.1 V of the feasibility study.
     - minor
     - None in this change. A TG1 resistor of about 12 to 13 um or a
       small capacitor on each TG1 line would add margin.
     - The study's lines_fixed.sp figures of M's lowest level and the
       ramp times (run lines-a4).

9 Review of the shunt's rate and of DR34
========================================

Run a4_lines-stages100 (studies/channel_sizing/benches/stages.sp, which
prints OUT's move at each line crossing of channel 0) placed the largest
excursion of every opening at VDD on the whole a4_lines schematic about
1 ns after the shunt's line crosses VDD/2, at 63.8 fC (tt), 75.1 fC
(ss_cold) and 64.6 fC (ff_hot). The excursion is a spike, because OUT
keeps -5.6 fC of it at ss_cold by the end of the slot. Two changes were
put to one reviewer with no part in the design, who received the
request, the plan and a one-page description. Change A gave the shunt
slow RC lines like TG1's. Change B held M, or a node G of a split TG2,
at OUT's level by a follower when the channel opens, against DR34. The
reviewer ran short decks of bare SKY130 devices with ideal ramps. It did
not simulate the sequencer, a channel of the builder, amux4 or an
extraction. Its findings are listed in Table 12.

.. list-table:: Table 12. Findings DR40 to DR48
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR40
     - Change A leaves DR34. With 47.5 fF from M to OUT and M falling
       from VDD, OUT keeps 85.2 fC at tt whether M falls in 2 ns or in
       300 ns (76.7 fC at ss_cold, 93.7 fC at ff_hot with a 2 ns fall).
       The slow shunt costs four MIM capacitors a channel and a longer
       sequence.
     - serious
     - Change A is not taken. On the a4_lines schematic it did halve
       the opening at VDD (candidate a4_shunt, 31.3 fC against 63.8 fC
       at tt, run a4_shunt-stages), but the split TG2 of DR46 removes
       the spike as well as DR34.
     - Runs a4_lines-stages100 and a4_shunt-stages.
   * - DR41
     - The cause of the spike was not found on bare devices: an ideal
       2 ns fall of M kicks TG2's bodies by -25 mV and 1.78 V and OUT by
       0.13 fC, against bodies at -0.46 V and 1.44 V on the schematic.
     - minor
     - None needed once DR46 is taken, because M no longer faces OUT.
     - The charge of the split candidate on its whole schematic
       (channel sizing study, section 13).
   * - DR42
     - Change A's replica would be 9.2 times its line's RC and add
       about 6 us to an address edge.
     - minor
     - Not applicable, because change A is not taken.
     - None.
   * - DR43
     - With change A, the keeper of the shunt's line must hold the shunt
       on with EN low and at power-up, or M floats (about -58 dB of
       isolation by hand).
     - minor
     - Not applicable, because change A is not taken.
     - None.
   * - DR44
     - Change B with M on the guard. An open TG1 PMOS (1400 um at
       L 0.15 um) with the full supply across it leaks 64 uA a channel at
       ff_hot and 4.9 uA at ff, 27 C, which the follower would have to
       carry, far beyond the 1 uA supply row.
     - serious
     - M is not guarded.
     - None needed.
   * - DR45
     - Change B with only G guarded. By hand the follower carries TG2a's
       leakage (about 0.8 nA a channel at ff_hot), may sit 50 to 100 mV
       off OUT, costs about 100 to 200 nA of supply, and needs
       complementary inputs to follow 0 to VDD at ss_cold, with a likely
       dead zone near mid-supply.
     - minor
     - Not taken, because DR46 needs no follower.
     - None.
   * - DR46
     - Proposal. Split TG2 into TG2a from M to G and TG2b from G to OUT,
       keep M's shunt to VSS, and hold G by a MIM capacitor to VSS alone.
       With 47.5 fF from M to G and from G to OUT, the reviewer's deck
       read 36 fC at tt with G on its junctions alone, and 3.6, 4.0 and
       3.3 fC with 1 pF on G at tt, ff_hot and ss_cold. TG2a closes
       before TG2b and opens after it. TG2's halves in series raise ron,
       and G's capacitance adds about 3 ns to the 32 ns bandwidth budget.
     - serious
     - Taken as attempt 4's second half (channel sizing study, section
       13): the builder splits TG2 where a description names tg2a_n and
       tg2a_p, with a sixth stage tg2a between tg1 and tg2, TG2a's wells
       following M and TG2b's following G, and g_c from G to VSS.
     - tests/test_amux4_switched.py (split netlist, wells, sequence at
       switch level) and the study's runs of the split candidate.
   * - DR47
     - DR34's figure of about 23 um for TG2 does not follow from its own
       numbers: at 0.074 fF per um and 5.9 fF of wiring, about 262 um
       meets 50 fC at 1.98 V (about 193 um with 20 % margin, about
       104 um if the 13 fC before the shunt counts too), and 47.5 fF
       times 1.98 V is 94 fC, not the 117 fC read on the extraction.
     - minor
     - DR34's conclusion stands for the drawn channel, whose 47.5 fF is
       measured, and DR46 removes the coupling's cause. The per-um basis
       is recomputed from the extraction when the split channel is
       drawn (step 7).
     - The extracted split channel in issue 19.
   * - DR48
     - With a shunt to VSS, an open channel whose input is at VDD draws
       about 64 uA from its pad at ff_hot through TG1's PMOS (1400 um at
       L 0.15 um). No row of the specification covers the input current.
     - minor
     - None in this change. It is a property of every attempt with a
       minimum-length TG1 and is stated in the datasheet when amux4 is
       drawn.
     - Not yet covered.
