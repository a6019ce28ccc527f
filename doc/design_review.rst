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
more cases, two of which were run as short schematic decks on SKY130. The
project stands at step 3 of the architecture, section 8, with the tswitch,
channel and amux4 cells drawn and through DRC, LVS and extraction, so most
rows name the later step that will cover them.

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
     - Not built yet. Step 4, leak bench on attempt 3 at ff and 27 C, both
       directions.
   * - DR2
     - SG13G2 ff, 27 C, 1.32 V, far side 5 mV from OUT. Gate tunnelling of
       TG2's NMOS puts 6.0 pA per um on OUT, about 410 pA for four
       channels of 17 um even with a perfect guard.
     - serious
     - Tunnelling is a term of the leakage budget, TG2's NMOS is capped
       near 8 um and the guard must hold M within about 1 mV of OUT. The
       row is expected to end out of reach on SG13G2 unless attempt 3
       meets it (architecture, section 3.2).
     - Not built yet. Step 4, sizing study, and step 5, leak bench on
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
     - Not built yet. Step 4, leak bench on the extracted netlist, both
       directions.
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
       bench at 0, VDD/2 and VDD on every edge is step 4.
   * - DR5
     - SKY130 ff_hot, S1 = S0 = 1, EN high. 9 um of off pfet_01v8 at
       L = 0.15 um leaks 510 nA, which with a 500 nA follower passes the
       1000 nA limit.
     - serious
     - Logic, body switches and mirrors use L of 0.5 um or more on SKY130,
       and the supply budget is a table per item (architecture, sections
       1.2 and 3.5).
     - The decoder and sequencer gates are drawn at L of 0.5 um or more
       (tests/test_logic.py checks every transistor). The supply bench at
       ff_hot on every address is step 4.
   * - DR6
     - SKY130 tt, pad 2 at -0.5 V with every shunt on one guard. The
       follower would need 73 uA, the guard falls to -0.38 V and the
       selected OUT moves by 32 mV (53 mV at ff_hot).
     - serious
     - M keeps its own shunt to VSS and only the inner node of TG2 is
       guarded, so an overdriven pad cannot drag the guard (architecture,
       section 3.4).
     - Not built yet. Step 7, crossings run with a pad driven 0.5 V beyond
       each rail.
   * - DR7
     - With amux4_sky130:spec pending as a whole because leakage failed,
       ron at 3517 ohm still gave SIGNOFF OPEN and exit 0. Narrowed to the
       leakage item, the same run gave SIGNOFF FAIL and exit 1.
     - serious
     - Pending rows name single items, and the locked list holds item rows
       for spec and faults (architecture, section 6).
     - signoff/pending, whose rows name single items, printed by CI on
       every run. The decap spec rows stand whole until the decap bench
       names them in step 6.
   * - DR8
     - On a clean clone, make and pytest run before the sign-off run, so
       the datasheet and the Verilog-A model have no figures and the
       model's test has no model.
     - serious
     - Those views are built after ``signoff run`` in .ci/run, from that
       run's report.json and values.csv (architecture, section 6).
     - Not built yet. Step 7, .ci/run building those views after the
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
     - Not built yet. Step 4, faults check mid_short_iso, once the ac bench
       exists.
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
     - Not built yet. Step 5, ac bench on the extracted amux4_sg13g2.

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
     - No guard, follower or leak bench exists. The 60 % follows from a
       normal offset, since P(abs(0.3 mV + z 2 mV) > 1 mV) = 0.62 for z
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
       ss_cold. The fix belongs to the sizing study of step 4, which does
       not exist yet; the rows spec:ron and study:channel_sizing in
       signoff/pending hold the case.
   * - 3
     - The bandwidth bench names no DC input level, so its AC source sits
       at 0 V, where Ron may be half of its peak near mid-supply, and the
       bench can miss the worst bandwidth.
     - not built yet
     - The ac bench of step 4 does not exist. The deck confirms the case,
       since a bandwidth read at 0 V is 24 times too high at tt and about
       1900 times at ss_cold.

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
     - 4, 5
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
     - 4
     - Attempts 2 and 3 switch the bodies of TG2 as well as those of TG1.
       The charge that TG2's body switching couples into OUT is counted
       against the 50 fC of the charge row. Every attempt is sized on a
       schematic netlist at ss_cold, in 5 um fingers as drawn, before it
       is drawn. This changes the architecture, section 3.4, so the change
       gets the same review as the plan before step 4 starts.
   * - ac bench
     - 4
     - The bandwidth is measured at several DC input levels from 0 to VDD,
       among them the level where the ron sweep peaks at that corner, and
       the lowest bandwidth of each channel is printed.
