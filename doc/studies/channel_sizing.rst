.. ---------------------------------------------------------------------
.. channel_sizing.rst: SKY130 channel sizing study on schematics
.. ---------------------------------------------------------------------

=========================================
Channel sizing study, SKY130, schematics
=========================================

1 Design
========

Attempts 2 and 3 of the sizing study switch the bodies of both series
gates of every channel. The candidates are netlists of the amux4_switched
builder (embrik/cells/amux4_switched.py), written from descriptions in
studies/channel_sizing/candidates/. Each description is named amux4, so
the project's benches run on it unchanged, and each is built into a folder
of its own. The candidates have no layout. Every element of a candidate is
a kit device (nfet_01v8, pfet_01v8, res_xhigh_po, the two clamp diodes
and, from attempt 4, cap_mim_m3_1), and the only ideal elements are the
benches' own sources, loads and precharge switch, the bypass of section
12.4 and, from section 13, the limiters across the resistor bodies,
which carry no current in any state that a deck accepts.

A channel is the pad, the clamps, the series resistor to X, TG1 from X to
M, the shunt from M to VSS and TG2 from M to OUT. The NMOS of each gate
sits in a p-well of its own (over deep n-well when drawn) and the PMOS in
an n-well of its own, so one channel has four switched wells. The body
nets are listed below.

==========  ======================  ==========  ===================
Body net    Well                    Rail        Channel node
==========  ======================  ==========  ===================
BN1_k       p-well of TG1's NMOS    VSS         X_k
BP1_k       n-well of TG1's PMOS    VDD         X_k
BN2_k       p-well of TG2's NMOS    VSS         M_k
BP2_k       n-well of TG2's PMOS    VDD         M_k
==========  ======================  ==========  ===================

Each well has one rail switch (an NMOS to VSS for a p-well, a PMOS to
VDD for an n-well, gates on BR_k and BRB_k) and one CMOS node switch to
its channel node (gates on BC_k and BCB_k). The node pair of a gate sits
in that gate's two wells, so its body follows the node and it has no
dead zone at mid-supply. Every logic and body-switch device is at L of
0.5 um or more. Antiphase dummies on OUT, where a candidate has them,
have their gate on the opposite TG2 line (the NMOS dummy on T2B, the
PMOS dummy on T2) and their diffusions and well on OUT. The edge dummies
of every series device have their gate on the device's well.

2 Sequencer
===========

Each channel has five stages, each with a line that is high while the
stage is on and its antiphase line. The stages and their drivers are
listed below.

=========  ===========  =================================  =========================
Stage      Lines        On means                           Driver
=========  ===========  =================================  =========================
shunt      SHB, SH      shunt off                          inverter at L = 0.5 um
tg1        T1, T1B      TG1 on                             inverter at L = 0.5 um
tg2        T2, T2B      TG2 on                             limiter stack and switch
rails      BRB, BR      rail switches off                  limiter stack and switch
channel    BC, BCB      node switches on                   limiter stack and switch
=========  ===========  =================================  =========================

The description's ``sequence`` key gives the closing order. The body
order of the architecture, section 1.1, is shunt, tg1, tg2, rails,
channel, so the wells move only while the channel conducts. The plain
order, shunt, rails, channel, tg1, tg2, moves them while it is open.

A stage is requested while the stage before it is fully on and either
the channel is selected or the stage after it is not yet idle. The
stages therefore close in order and open in reverse, and a reversal
part way continues from the stage where it stands. A channel is selected
only while the first stage of every other channel is idle, so
break-before-make holds however slow the lines are. "Fully on" is the
output of an inverter with its threshold near 55 % of VDD and "idle" one
near 30 %. A slow stage is sensed on a replica of its driver into about
1.5 times its line's load (nfet and pfet gate capacitors), so the next
stage starts only after the line itself has finished its swing.

A slow driver is a long limiter stack from the line to a small switch at
each rail, with the limiters' gates on the opposite rail. An input edge
then moves only the small switches. An inverter made of the long devices
themselves kicked T2 by -0.56 V at tt with its own channel charge when
its input switched, and a switch on the line side shared the line with a
discharged stack. Both were seen in transients of the candidate outside
the benches, and neither is in the committed writer.

3 Method
========

Every figure comes from ``make study-channel``, which builds the
candidate and runs ``signoff sim studies/channel_sizing/channel_sky130.toml
BENCHES --schematic`` on it. The configuration includes the locked
corners and rows of amux4 and runs the project's benches of step 5. The
study's copies of the benches differ from benches/ in these points only.

- qinj.sp reads the four body lines of every channel as well as the six
  gate lines (40 lines in all) when it closes each window, and its slots
  are 8 us long, because a channel takes microseconds to open and close.
- qinj.sp reads the first 2 of its 24 edges (SLOTS=2): EN rising at
  address 0, which closes channel 0, and the change from address 0 to 1,
  which opens channel 0 and then closes channel 1. The other edges are
  not read in this study.
- qinj.sp tries gmin stepping first, because source stepping fails on
  these netlists only after several minutes. A state is still taken only
  when no series resistor carries more than 0.1 V.
- ron.sp and ac.sp read channel 0 alone (FORM=sizing), because the four
  channels of a schematic are one netlist repeated.
- Where a run name ends in _down, ron.sp and ac.sp sweep the input from
  VDD down to 0 (SWEEP=down), for the reason of section 8.
- Runs started after the first ones allow each bench two hours
  (``minutes = 120``) in place of signoff's 30 minutes.
- From run a4_lines-m10 on, the candidate's schematic is simulated with
  the parallel fingers of each device merged (section 12.4).

Three decks of the study's own, in studies/channel_sizing/benches/, read
what the benches do not. split.sp gives the share of the series
resistor, TG1 and TG2 in Ron at the level where Ron peaks, wells.sp the
settling of channel 0's wells after EN rises, and edges.sp the edge
times of channel 0's TG2 lines. Each is compared with hand figures on
behavioural stand-ins in tests/test_split_bench.py,
tests/test_wells_bench.py and tests/test_edges_bench.py.

ronmm and seq were not run. The candidates' schematics have no
mismatch between channels that ronmm could read at the sizing corners,
and seq reads the edge order of the sequencer of attempt 1, whose body
lines the project's rows do not name yet (step 7).

4 Reproduction of the feasibility figures
==========================================

The schematic feasibility study of the SKY130 channel was run again with
its own script, unchanged, on this machine. Its table reads as below,
with the leakage deck at gmin 1e-15 S.

.. code-block:: text

   corner     ron_ohm  leak_hi_pa  leak_lo_pa   q_close    q_open q_worst   supply_na
   tt             416        37.7         5.7      25.9      25.7 close@1        0.61
   ss_cold       1962        22.1         1.2      31.6      49.9 open@1         0.19
   ss_hot         586        22.1         1.2      40.3      26.0 close@1        0.29
   ff_hot         365        64.6        24.9      25.6      46.5 open@0         7.53
   ff_cold        386        64.6        24.9      22.8      31.0 open@1         1.53
   sf             426        91.5         5.7      21.6      29.5 open@1         0.60
   fs             408        16.7         5.7      31.0      22.9 close@1        0.64

Ron, leakage and charge are those of the feasibility study's sections 4
and 5 to the digit. Its supply column is lower than its section 4,
because the leakage deck now solves its supply state at gmin 1e-15 S as
well, so that column no longer holds gmin current.

The project's benches read these sizes differently for the reasons
below, all of which the feasibility decks leave out.

- The series resistor is the kit's res_xhigh_po at the corner's resistor
  setting (res high at ss), where the decks use an ideal 315 ohm times
  1.37.
- The lines come from real drivers in the sequencer of section 2, where
  the decks use ideal linear ramps. Real long-length drivers do not rise
  and fall alike over corners, which section 6 shows to set the charge.
- Charge is read over two edges of the qinj walk, with OUT precharged
  before the first, and its window runs until 1 us after the last of 40
  lines crosses VDD/2.
- The TG2 PMOS has 22 fingers (154 um) against 21, and every finger
  carries the drain and source area of the drawn row.
- leak.sp reads all four channels with the clamps, and supply.sp reads
  24 states with the whole sequencer.

On the feasibility sizes (candidate a3_feasibility) ron.sp reads
1864.5 ohm at ss_cold against the decks' 1962 ohm, and qinj.sp reads
119.9 fC on EN rising and 109.0 fC on the address change at tt with the
inputs at 0, against 25.9 fC. The qinj figure came from the first form
of the writer's TG2 driver, an inverter of long devices, whose own
channel charge pulled T2 to -0.29 V when its input switched, in a
transient of the same slot outside the benches (section 2). That run
was stopped before the inputs at VDD, and the writer was changed.

5 Attempt 2, bodies moved in the plain order
============================================

Attempt 2 is point 1 of the feasibility study: TG1 at 420 um per device
(60 fingers of 7 um, L = 0.15 um), TG2 at 154 um per device (22 fingers
of 7 um, L = 0.25 um), no dummies on OUT, body switches of W 2, L 0.5 um
and fast lines (drivers with 0.5 um limiters). The bodies move in the
plain order, while the channel is open (candidate a2_plain). Its figures
are listed below.

The table below comes from ``make study-channel CANDIDATE=a2_plain
BENCHES="ron leak qinj" FORM=sizing SLOTS=2 TAG=corners`` (run
a2_plain-corners), with ron at ss_hot, ff_hot and ff_cold from the same
command with SWEEP=down (run a2_plain-ron_down), because those three
sweeps up from 0 had spent over half an hour repairing sweep points and
were stopped. In the rerun ss_hot went past the 30 minutes that signoff
then allowed a bench, ff_cold was stopped when this record was closed
(both "stopped"), and at ff_hot no two solvers agreed on a state with
every resistor in range ("none"). Leakage is at 27 C, with
OUT high and then OUT low.

=========  ==========  =================  =================  ============
Corner     Ron (ohm)   Leak, OUT high     Leak, OUT low      Charge (fC)
                       (pA)               (pA)
=========  ==========  =================  =================  ============
tt         415.1       59.3               10.3               382.6
ss_cold    1712.0      34.8               2.2                389.5
ss_hot     stopped     34.8               2.2                333.1
ff_hot     none        101.4              44.3               322.1
ff_cold    stopped     101.4              44.3               437.5
sf         424.6       143.9              10.3               347.3
fs         407.6       25.8               10.3               371.8
=========  ==========  =================  =================  ============

Supply was not measured on attempt 2. Its run at ff_hot went past the
30 minutes that signoff allows a bench by default while eleven other
runs shared the machine, and the rerun with ``minutes = 120`` was
stopped to keep memory for attempt 3. Isolation and bandwidth were not
run.

Charge is the row that attempt 2 misses, by a factor of 6 to 9 at every
corner. The worst edge is the address change with the inputs at VDD,
where channel 0's TG2 PMOS opens first and its n-well then moves from the
channel to VDD under a floating OUT. With the inputs at 0 the same edge
reads 143.6 to 252.3 fC, and closing from EN low reads 71.4 to
147.7 fC. Attempt 3 was chosen from these figures: the wells must move
only while the channel conducts, and TG2's own charge must be slowed and
cancelled.

6 Attempt 3, body order, slow lines and dummies
================================================

Attempt 3 (candidate a3_drivers) keeps the feasibility study's sizes:
TG1 at 1400 um per device, TG2 at 98 um NMOS and 154 um PMOS (L = 0.25
um), six and six dummy fingers of 7.35 um on OUT, body switches of W
0.84, L 4 um, and the body order. Its line drivers are listed below,
each limiter stack with the switch of W 0.84, L 0.5 um at the rail.

==========  ===================  ===================  =========================
Line        NMOS limiter         PMOS limiter         Load
==========  ===================  ===================  =========================
T2, T2B     2 x W 0.84, L 20     W 0.84, L 5          the gates of TG2 and the dummies
body lines  2 x W 0.84, L 20     W 0.84, L 9          3 nfet capacitors W 5, L 5
replicas    as the line's        as the line's        nfet and pfet capacitors
==========  ===================  ===================  =========================

The TG2 limiters were chosen so that T2 and T2B swing in equal times at
tt, and edges.sp reads 147.5 and 149.9 ns for them on the candidate at
tt (section 7). The figures of attempt 3 are listed below.

The table below comes from ``make study-channel CANDIDATE=a3_drivers
BENCHES="ron leak supply qinj" FORM=sizing SLOTS=2 TAG=corners`` (run
a3_drivers-corners), with charge at tt from a rerun of qinj alone (run
a3_drivers-qinj_tt), which was stopped after the inputs at 0 ("(0)"),
when this record was closed. At ff_cold the charge run went past the 30
minutes that signoff then allowed a bench. "None" marks a run in which no two solvers agreed
on a state with every resistor in range, and "stopped" a run that ended
before a figure, by the machine's memory limit or to free the machine
for the runs above. Leakage is at 27 C.

=========  ==========  =================  =================  ============  =============
Corner     Ron (ohm)   Leak, OUT high     Leak, OUT low      Charge (fC)   Supply (nA)
                       (pA)               (pA)
=========  ==========  =================  =================  ============  =============
tt         411.2       36.0               10.3               39.9 (0)      5.5
ss_cold    none        22.7               none               138.9         4.1
ss_hot     none        22.7               none               143.4         none
ff_hot     stopped     62.1               44.6               124.1         11.4
ff_cold    none        62.1               44.6               stopped       stopped
sf         421.2       89.9               10.3               132.7         stopped
fs         403.5       15.1               10.3               131.7         stopped
=========  ==========  =================  =================  ============  =============

The study's split.sp reads 1810.5 ohm at ss_cold (run a3_drivers-wells,
``BENCHES="wells split" CORNERS=ss_cold``), and wells.sp in the same run
gives the largest offset of channel 0's wells from their nodes after EN
rises with the inputs at VDD/2: 825.9 mV at 1 us, 590.9 mV at 2 us,
110.5 mV at 3 us, 0.34 mV at 4 us and 0.003 mV at 6 us. The channel
reaches its DC Ron about 4 us after a select edge at ss_cold.

The rows land as follows on the schematic.

- Ron. ron.sp reads 403 to 421 ohm at tt, sf and fs and gives no value
  at ss_cold, ss_hot and ff_cold, because at an input of 0 every solver
  finds a state with X0 at -1.27 V and M0 at -1.22 V (section 8). The
  study's split.sp sweeps the same closed channel in 51 steps and reads
  1810.5 ohm at ss_cold, at an input of 0.62 VDD, of which TG2 takes
  1416.0 ohm, the series resistor 358.3 ohm and TG1 36.1 ohm. TG2 sets
  the floor, and the margin at ss_cold is 9.5 %, against the 20 % aimed
  for.
- Leakage is set by TG2's NMOS with OUT high, 89.9 pA at sf. The dummies
  add none, because their wells and diffusions sit on OUT.
- Supply reads 11.4 nA at ff_hot. No slow driver draws static current,
  so the sequencer and the well switches take little of the 1000 nA.
- Charge misses at the five corners read in full, 124.1 to 143.4 fC,
  and tt, read only with the inputs at 0, gives 39.9 fC there. The worst
  edges have the inputs at VDD, both on closing from EN low (112.9 to
  124.1 fC) and on the address change (106.9 to 143.4 fC). With the
  inputs at 0 the same edges read 17.5 to 65.4 fC.
- Isolation and bandwidth were not measured on attempt 3. The ac run at
  ss_cold was stopped by the machine's memory limit (each run of these
  netlists holds about 2.4 GB). 1810 ohm into 10 pF puts the -3 dB
  frequency at 1 / (2 pi R C) = 8.8 MHz.

7 What sets the charge
======================

The feasibility decks read 25.6 to 49.9 fC with ideal linear ramps on
the same sizes, and attempt 3 reads 124.1 to 143.4 fC with real
drivers. The difference lies in the ramps. Antiphase dummies cancel
TG2's charge only while T2 and T2B move at the same rate. Before TG2
conducts, OUT floats, and each line couples into it through TG2's
overlap and through the dummy on that line, whose gate capacitance is
close to Cox when it is inverted or accumulated. If one line runs ahead,
the charge of the difference is left on OUT.

The edge times of channel 0's TG2 lines on the candidate itself are
listed below (edges.sp).

=========  ===============  ================  ===============  ================
Corner     Closing, T2      Closing, T2B      Opening, T2      Opening, T2B
           rise (ns)        fall (ns)         fall (ns)        rise (ns)
=========  ===============  ================  ===============  ================
tt         147.5            149.9             135.1            157.6
ss_cold    219.6            135.0             116.3            238.8
ff_hot     97.8             198.7             151.2            127.1
=========  ===============  ================  ===============  ================

The table comes from ``make study-channel CANDIDATE=a3_drivers
BENCHES=edges CORNERS=tt,ss_cold,ff_hot`` (run a3_drivers-edges), 10 to
90 % of each swing with every input at VDD/2.

The PMOS limiter of a long-length driver slows more than the NMOS one
at ss, -40 C, and less at ff, 85 C, so a pair that is matched at tt is
mismatched at both ends, by a factor of about 1.6 at ss_cold and 2 at
ff_hot in opposite senses. At ss_cold T2 rises at about 0.6 times the
rate at which T2B falls. By the time the PMOS of TG2 turns on with the inputs
at VDD (T2B about one PMOS threshold below VDD, some 45 % into its fall), T2 has
risen by about 27 % instead of 45 %, and the mismatch of about 0.3 V
across some 120 fF of dummy and overlap capacitance is about 36 fC on
its own. The rest is the drain of that charge through a TG2 that has
only just begun to conduct.

The drivers must therefore give equal rates on both lines at every
corner. A current-starved driver whose NMOS and PMOS limiters mirror one
reference current gives equal currents over process and temperature,
and its ratios can follow the two lines' loads. It costs a reference of
some tens of nA at ff_hot, inside the 750 nA of margin of the supply
budget. It was not built in this step.

8 Ron at an input of 0
======================

ron.sp and the ac sweep give no value on attempt 3 at ss_cold, ss_hot
and ff_cold. At an input of 0, with OUT held 10 mV below it, every one
of the bench's seven solvers lands on a state with X0 at -1.27 V and M0
at -1.22 V, in which 4 mA flows from IN0 and from OUT into channel 0
and out through the shunt and rail switches, whose sources then sit
below VSS. The same state is reached by continuation when the sweep
runs from VDD down to 0 (SWEEP=down, run a3_drivers-ron_down_ss_cold),
so the deck stops with its error line and the row has no figure.
split.sp, whose supplies and select lines are plain sources, reads a
state within 10 mV of the input at every level of its sweep on the same
netlist and corner. Why the two decks differ was not found in this step,
so the ron row of attempt 3 at ss_cold rests on split.sp. The case was
listed as embrik:miss:ron_input_zero until section 13.5, where ron.sp's
transient staircases read every corner.

Leak and supply runs met the same kind of state at ss_cold and ss_hot
(no two solvers agreed), and those figures are missing from the tables.
Attempt 4 found the cause (section 12.4). The kit's model of the series
resistor's body turns negative past 7.03 V across it. ron.sp has not
been changed since, so the case stays listed.

9 Cross-check of a charge figure
================================

One charge figure of attempt 2 was compared with a hand calculation of
TG2's channel and overlap charge. The edge is the address change from
channel 0 to channel 1 at tt with the inputs at 0 (charge_s0_rise_from0
_en1_level0_fc). In the plain order TG2 opens first, through a fast line,
and at an input of 0 only its NMOS conducts, with its gate at VDD and
its source, drain and well at 0.

- Analytic. Cox is 8.33 fF/um2 (tox 4.148 nm). The channel charge is
  Cox W L (VDD - Vth) = 8.33 x 154 x 0.25 x (1.8 - 0.673) = 361 fC, half
  of which goes to OUT on a fast edge (181 fC), and the overlap of
  0.246 fF/um couples 154 x 0.246 x 1.8 = 68 fC. Both are negative on
  OUT, 249 fC in all. This is an upper bound, because it uses the drawn
  length and the overlap at full bias.
- Model charges. ngspice's drain charge of one 7 um finger at L 0.25 um,
  with source and drain at 0, is -7.807 fC with the gate at 1.8 V and
  -0.012 fC with it at 0, so 22 fingers release 171.5 fC at the drain,
  including the overlap. The PMOS drain charge is under 0.01 fC in both
  states, because at an input of 0 its well sits at 0.
- Bench. qinj.sp reads 194.0 fC (run a2_plain-corners, tt).

The bench lies between the two, at 1.13 times the model charges and 0.78
times the analytic bound, so a factor of 2 or a missing half would show.
The bench prints the size of the excursion, and a transient of the same
edge on an earlier netlist of the candidate (the same devices, with
plain inverters as TG2 drivers), run outside the benches, showed OUT
falling by 20.8 mV, which is the sign of the hand calculation.

10 Chosen design and margins
============================

No candidate meets every row. The best trade-off is attempt 3 at the
sizes of candidate a3_drivers, written to cells/sky130/amux4_switched.yaml
for step 7 to draw. Its worst figures on the schematic are listed below.

==========  =============  ======================  =================  ============
Row         Limit          Worst on the schematic  Corner             Margin
==========  =============  ======================  =================  ============
ron         2000 ohm max   1810.5 ohm (split.sp)   ss_cold            9.5 %
leakage     200 pA max     89.9 pA, OUT high       sf                 55 %
supply      1000 nA max    11.4 nA                 ff_hot             99 %
charge      50 fC max      143.4 fC                ss_hot             missed
isolation   60 dB min      not measured                               none
bandwidth   5 MHz min      8.8 MHz from R and C    ss_cold            43 %
==========  =============  ======================  =================  ============

Charge was read on 2 of the 24 edges of the walk, supply at tt, ss_cold
and ff_hot only, and leakage with OUT low is missing at ss_cold and
ss_hot (section 6). The sequence is that of section 2, with TG2 edges of
97.8 to 238.8 ns over tt, ss_cold and ff_hot (section 7). The body
edges were not timed by a deck.

Step 7 draws this design with two changes that the study points to.
TG1 can be halved (candidate a3_tg1half reads 1905.6 ohm at ss_cold in
ron.sp and 1846.9 ohm in split.sp, TG1 taking 72.3 ohm), and the TG2
and body lines need drivers with matched rates at every corner (section
7). Ron keeps 9.5 % margin at ss_cold on the schematic, short of the 20 %
aimed for, so extraction may add at most about 190 ohm, and the charge
row stays listed with its best figure.

The channel was drawn at these sizes as channel_switched (doc/channel.rst,
section 8), with TG1 kept at 1400 um. benches/ron_channel.sp sweeps the
channel's schematic in three passes that narrow to steps of 0.002 VDD
around the peak, and reads 1867.2 ohm at ss_cold, at 0.612 VDD (run
channel_drawn-ron-schematic). The split deck's steps of 0.02 VDD read the narrow
peak 3 % low, so the schematic's margin is 6.6 % and not 9.5 %. The same
deck at steps of 0.01 VDD reads 1810.4 ohm at 0.62 VDD, the split deck's
figure. On one channel every solver finds X within 10 mV of the input at
an input of 0 at all seven corners, even from a node set to the false
state, so the false state of section 8 is not the channel's.

After extraction the channel reads 1912.5 ohm at ss_cold (4.4 % margin)
and at most 22.9 pA of leakage at 27 C, at sf, close to its schematic.
Its charge with ideal ramps rises from at most 38.6 fC on the schematic
(ff_cold) to 107.9 fC at ff_hot with IN at VDD, because TG2's columns couple M to
OUT by 47.5 fF (doc/channel.rst, section 8.6, and design review DR34).
Attempt 4 therefore sizes TG2 with that coupling in its schematics.

11 Record of candidates
=======================

Every candidate that was run is listed below with its run folder under
build/studies/channel_sizing/runs/ and its figures. Every netlist but
those of a3_feasibility came from the writer of commit 2ac07c1, and the
study's own decks (split.sp, wells.sp, edges.sp) and the SWEEP and
minutes settings were added after it. Runs of the variants were at the
plan's sizing corners only: ron at ss_cold, charge and leakage at ff,
27 C.

.. list-table:: Candidates run
   :header-rows: 1
   :widths: 14 30 26 30

   * - Candidate
     - Design
     - Runs
     - Figures
   * - a3_feasibility
     - feasibility sizes, first writer (long-device inverters, node switches with rail bodies)
     - a3_feasibility-try1ron, a3_feasibility-try1
     - ron 1864.5 ohm at ss_cold, charge 119.9 fC at tt (inputs at 0), stopped before the inputs at VDD
   * - a2_plain
     - attempt 2 (section 5)
     - a2_plain-corners, a2_plain-ron_down
     - section 5, charge 322.1 to 437.5 fC
   * - a3_drivers
     - attempt 3 (section 6)
     - a3_drivers-corners and the reruns named there
     - section 6, charge 124.1 to 143.4 fC
   * - a3_tg1half
     - a3_drivers with TG1 at 700 um
     - a3_tg1half-ss_cold, a3_tg1half-ff_27
     - ron 1905.6 ohm (split.sp 1846.9, TG1 72.3 ohm) at ss_cold, charge 138.1 fC and leakage 62.0 and 44.3 pA at ff, 27 C
   * - a3_slow
     - a3_drivers with TG2 limiters twice as long
     - a3_slow-ss_cold, a3_slow-qinj_ss_cold
     - ron stopped by memory. Charge at ss_cold 68.5 fC closing and 39.1 fC on the address change with the inputs at 0, 48.7 and 87.2 fC at VDD/2 (a3_drivers: 65.4, 50.1, 47.3 and 105.5 fC), stopped before the inputs at VDD
   * - a3_balanced
     - a3_drivers with TG2 at 126 um for both devices
     - a3_balanced-ff_27
     - charge and leakage none at ff, 27 C (no state with every resistor in range at the inputs at VDD/2)
   * - a3_short
     - a3_drivers with TG2 at L 0.2 um, 84 and 126 um
     - a3_short-ff_27
     - stopped by memory before a figure
   * - a3_nodummy
     - a3_drivers without dummies on OUT
     - a3_nodummy-ss_cold
     - stopped before a figure
   * - a4_lines
     - attempt 4's lines (section 12)
     - lines-a4 (one channel), a4_lines-qinj12, a4_lines-qinj12b, a4_lines-powerup, a4_lines-powerup2, a4_lines-supply, a4_lines-newcases, a4_lines-newcases50
     - section 12, charge at most 46.1 fC on one channel with ideal requests, and on the whole schematic 64.8 fC on an address change at VDD (ff_hot)
   * - a4_shunt
     - a4_lines with the shunt's lines ramped through 184 kohm into 0.8 pF (section 13.1)
     - a4_shunt-stages
     - opening at VDD 31.3 fC at tt and 28.3 fC at ff_hot, against 63.8 and 64.6 fC for a4_lines (run a4_lines-stages100)
   * - a4_split
     - TG2 split at G with 1.8 pF on G, TG2b without dummies (section 13.2)
     - a4_split-stages (stopped), a4_split-stages5, a4_split-l50, a4_split-ron1
     - charge at VDD at most 43.9 fC (ff_cold, opening); ron1 gave no figure, its run voided by ngspice errors of a first limiter form
   * - a4_split2
     - a4_split with a 2 x 3 um PMOS dummy on OUT, the chosen candidate (section 13)
     - a4_split2-rows_stages, a4_split2-rows_ra, a4_split2-rows_ls, a4_split2-mismatch
     - section 13.5
   * - a4_split3
     - a4_split2 with 7.2 pF on G
     - a4_split3-l50
     - section 13.6
   * - ch_half, ch_a, ch_b_*
     - one channel with the drawn channel's devices and another TG2 or dummy share, for lines_fixed.sp and ron_channel.sp (sections 13.2 and 13.3)
     - lines-half_*, lines-b_*, lines-c_*, lines-d_*, lines-e_*, lines-f_sh, lines-g_*, ronch-*
     - sections 13.2 and 13.3

The runs of a3_short, a3_balanced (ron) and a3_slow (charge at ff,
27 C) that were started together lost their decks to a race in the first
form of the make target, which rebuilt the shared deck folder for every
call. The target now writes a fresh folder and replaces the shared one
only when its contents change. The variants therefore leave the
questions of TG2 at L 0.2 um, the N to P balance and the dummies' share
open, and step 7 takes them up with matched drivers, where charge no
longer rests on the skew of the lines.

12 Attempt 4, first half: the lines
===================================

12.1 Two ways to set the TG2 rates
----------------------------------

Attempt 3 missed the charge row because T2 and T2B from long-length
drivers move at rates that follow their loads. Attempt 4 drives TG1 and
TG2 through resistors instead. Each line is a static inverter (NMOS
0.84/0.5 um, PMOS 1.15/0.5 um) into a res_xhigh_po resistor 0.35 um
wide, so the line's rate is set by R and C, draws current only while it
moves, and is held at its rail through the resistor at rest. Two ways of
making the rates independent of the input level were compared on one
channel, the drawn channel's schematic with its dummies' gates moved to
ports of their own (``make study-lines``, decks
studies/channel_sizing/benches/lines_fixed.sp and lines_paired.sp,
ideal requests, ideal shunt and body lines).

The fixed way keeps the lines T2 (TG2's NMOS and the PMOS dummy) and T2B
(TG2's PMOS and the NMOS dummy) and puts a MIM capacitor on each, which
dominates the gate load, returned to the line's off rail. The paired way
gives each TG2 device and its dummy of the same type a line of its own,
with resistors in the inverse ratio of their widths and no fixed
capacitor, so that each pair's loads track each other.

The worst charge of each at every corner is listed below, from run
lines-a4 on 2026-12-26 (``make study-lines JOBS=3 TAG=a4``, the tree of
this change; 14 runs of about 20 s each on one core).

=========  ==================  ===================
Corner     Fixed capacitors    Paired lines
=========  ==================  ===================
tt         37.8 fC             108.4 fC
ss_cold    36.9 fC             44.4 fC
ss_hot     37.5 fC             135.0 fC
ff_hot     29.7 fC             274.3 fC
ff_cold    46.1 fC             66.0 fC
sf         39.3 fC             92.9 fC
fs         35.6 fC             121.9 fC
=========  ==================  ===================

Every worst figure of the paired lines is the opening edge with IN at
VDD, and every paired run ends with an error, because at IN = VDD the
closing M kicks T2, which has no fixed capacitor and only its resistor
to hold it, past 10 % of VDD before its own request (at tt it crosses
0.18 V at 134 ns, when TG1 closes), so no 10 to 90 % ramp can be read.
The figures of the table are read from each run's log. Without a fixed
capacitor each line's rate follows its gate's capacitance along the
ramp, and a device and its dummy sit at opposite ends of the swing at
any moment, so their capacitances do not track within a ramp even where
their totals do. The paired lines need no MIM capacitor and neither way
draws static current, so the choice rests on charge, and attempt 4 takes
the fixed capacitors. Both ways were tried first with current mirrors
from one resistor reference on scratch decks that are not kept. A PMOS
mirror of 2 um fingers copied 13 times its reference where the NMOS
copied 35 times, and at 10 um fingers the two still differed by 12 %,
while ratios of 35 to 64 at that width would take about 16000 um2 of
mirror gates a channel, more than the channel itself. The RC form has
neither problem.

The fixed capacitors were sized on the scratch form of lines_fixed.sp
(drivers of 1 and 2 um, run on 2026-12-26, not kept), with T2B's at
24 x 24 um and T2's swept. Matched 10 to 90 % times are not the optimum:
with the present dummy share the charge with IN at VDD is least with T2
about 1.6 times faster than T2B. The worst edge at tt and ff_hot was
53.8 and 49.3 fC with T2's side at 24 um, 38.7 and 30.7 fC at 20 um,
and 43.5 and 35.4 fC at 19 um, so T2 takes 20 x 20 um (0.8 pF) and T2B
24 x 24 um (1.15 pF).

The same runs give the TG1 edge's share and M's lowest level. The TG1
share, OUT's move from TG1's request to the next stage's request, is at
most 4.4 fC (ff_hot), against 39.5 fC for a 2 ns TG1 edge in the
feasibility study of the SKY130 channel, section 8. M's lowest level is
-0.127 V (ss_cold). T2's 10 to 90 % time is 299 to 588 ns and T2B's 417
to 786 ns over the corners. At tt the T2 line alone (its resistor into
its capacitor, no gate) ramps in 334 to 344 ns against 299 ns by hand
from 2.197 R C with 2000 ohm a square on the drawn width less 0.056 um,
as printed by ``pytest -s tests/test_rc_line.py`` on 2026-12-26, which
holds the two within 20 %.

12.2 The candidate
------------------

Candidate a4_lines (studies/channel_sizing/candidates/a4_lines.yaml) is
a3_drivers with these lines. The builder draws an RC line for a stage
whose description names its resistor (line_t1_r, line_t2_r), with the
capacitors line_t2_c and line_t2b_c, and senses the stage on an RC
replica (replica_t1_r and _c, replica_t2_r and _c). Every replica is a
230 um resistor into 0.8 pF, about five times slower than a TG2 line and
six times slower than a TG1 line, so "fully on" (a skewed inverter at
about 55 % of VDD) trips with the line at about 98 % and "idle" (about
30 %) with the line within 0.3 % of its rail. Every stage's request
passes through a NAND latch. A stage counts as fully on only while its
latch holds it on and its replica reads fully on, and as idle only while
its latch holds it off and its replica reads idle, and the latch takes a
new request only at the end that it holds, so a started ramp runs to its
end (design review DR35). A 7 x 7 um capacitor from each latch output to
VSS, and from its complement to VDD, pulls the latch off while VDD rises
(DR37). Every line and replica capacitor is returned to its line's off
rail, so the lines follow their off rails while VDD ramps. No bias
reference is needed. The sizes are listed below.

==============  ===============  =======================================
Device          Size             Use
==============  ===============  =======================================
line_t1_r       0.35 x 10 um     TG1 lines, about 75 kohm
line_t2_r       0.35 x 25 um     TG2 lines, about 184 kohm
line_t2_c       20 x 20 um       T2, 0.8 pF to VSS
line_t2b_c      24 x 24 um       T2B, 1.15 pF to VDD
replica_t1_r    0.35 x 230 um    TG1 replica, about 1.7 Mohm
replica_t1_c    20 x 20 um       TG1 replica, 0.8 pF to VSS
replica_t2_r    0.35 x 230 um    TG2 replica
replica_t2_c    20 x 20 um       TG2 replica, 0.8 pF to VSS
latch_c         7 x 7 um         each latch output, 98 fF
==============  ===============  =======================================

The MIM capacitors of one channel take 2266 um2 (T2, T2B, the two
replicas and the five latches' pairs), which can sit over the logic in
met3. tests/test_amux4_switched.py runs the sequencer of a4_lines at
switch level with the replica resistors five times slower than the
lines' and checks the order of the stages, break-before-make on an
address change, and that an EN drop while T2's replica is still rising
lets T2 finish its ramp before it falls and TG1 fall after it, and that
EN returning while TG1 falls brings TG1 back only once its replica is
idle and TG2 after it. Both fail without the latches or with senses that
read the replica alone. A scratch run of the whole schematic at tt with
EN rising at 100 ns and falling at 10 us (not kept, because its
operating point landed on the false state of section 8) shows the
closing order with T2 crossing VDD/2 at 1.16 us and the last body line
at 2.9 us, and the opening ending with the shunt at 4.6 us after EN
falls.

12.3 Power-up
-------------

studies/channel_sizing/benches/powerup.sp ramps VDD from 0 to its value
over 10 us, once with EN low and once with EN high at address 0, with the
inputs at 0.2, 0.4, 0.6 and 0.8 times VDD and 10 pF on OUT, and runs to
30 us. It prints when each of the 40 lines last leaves a band of 2 % of
VDD around its final value, and it fails if a channel has TG1 and TG2
both on (either line of a gate past VDD/2) where it may not conduct: any
channel with EN low, and with EN high any channel but 0, or channel 0
while its shunt is on. The run starts from the operating point with
every source at 0, which has the one solution with every node at 0.

On candidate a4_lines at tt (run a4_lines-powerup2, with the latch
capacitors and the senses of DR35) no channel conducted in either case.
The closest that any channel came was 38.5 % of VDD short of having both
gates on, at 4.3 us into the ramp. Every line settled by 9.93 us with EN
low and by 10.01 us with EN high, within 0.01 us of the ramp's end, and
with EN high OUT settled within 0.1 uV of in0. With EN low OUT ended at
0.107 V, driven by nothing but leakage, which the bench does not judge.
The run took 17 min 36 s on one core and held 2.87 GB. An earlier run
on the netlist before the latch capacitors and DR35's senses (run
a4_lines-powerup) gave the same verdict, with settle times of 9.93 and
10.05 us. Below about 1 V of VDD the lines are not yet driven to the
rails and TG1 reads on by the VDD/2 rule on every channel, while TG2
stays off because T2B rises with VDD through its capacitor. Power-up was
run at tt only and with one ramp time.

12.4 The false state
--------------------

The false state of section 8 comes from the kit's model of res_xhigh_po
and not from the circuit. The model's body resistance falls with the
voltage across the body by the factor 1 - bp2 + bp2 sqrt(1 + (bq2 V
E)^2), with bp2 = -0.1228, and for the series resistor (5.73 x 0.8 um)
it reaches zero at 7.03 V and is negative beyond. Past that point the
body drives current against its voltage, so the equations of the whole
schematic have solutions in which a series resistor carries 8 to 9 V and
pulls X below VSS, with its current returned through the junctions of
TG1 and the clamps. An operating point of the netlist and deck of run
a4_lines-s2b_l100 at ss_cold, with the inputs at VDD, solved again alone
(scratch run, not kept), held X0 at -1.38 V and OUT at -0.92 V, with 8.9
V across the body of the series resistor of channel 0.
tests/test_series_body.py sweeps the kit's body alone and finds its
current turning negative at 7.027 V, against 7.025 V by hand from the
model's parameters, as printed by ``pytest -s
tests/test_series_body.py`` on 2026-12-26.

No state of amux4 in use puts more than about 2 V across a series
resistor, so qinj.sp and supply.sp now keep the solvers off that branch.
Each bypasses every series resistor with 1 S from its pad to X at the
operating point, which pins X to its input, and removes the bypass
smoothly between 10 and 30 ns of a transient. qinj.sp runs on from
there, and supply.sp reads each state at the end of a 1 us transient. A
state is taken only when no bypass carries more than 1 mA while held
and no series resistor more than 0.1 V once released. In scratch runs
on the merged a4_lines schematic (not kept), the first solver found the
true state at ss_cold with the inputs at VDD only with the bypass. At tt
with EN high at address 0 and the inputs at VDD/2, a bypass opened in
one step as a switch landed on the false state again (6.8 V off), and so
did a DC sweep that removed it in 20 steps in two of supply.sp's solvers
(12.4 V off, in an earlier form of supply.sp whose run was not kept).

A transient can reach the same branch on its own. In run a4_lines-m10
(trapezoidal steps of at most 10 ns) the transients of ff_cold and sf
left the rails at input 0 with every solver, and those of ss_cold,
ff_hot and fs at VDD. In scratch runs of ff_cold at input 0 (not kept),
X0 of an idle channel went from 0.2 uV to 5.5 V within one step of
0.11 ns, taken after a step of 7 ns had been rejected some 3 us after an
address change. Trapezoidal steps of at most 5, 7 or 10 ns, with or
without damping (xmu = 0.2), a tighter reltol, fewer iterations a step
or 1 pF on the resistor's inner nodes, and Gear steps of at most 10 ns,
all left the rails between 0.7 and 51 us. Trapezoidal steps of at most
4 ns ran the 10 slots through in 7.9 minutes and read 31.5 fC, and Gear
steps of at most 2 ns in 12.9 minutes with 30.9 fC. The study's qinj
runs from run a4_lines-g10 on use ``METHOD=gear MAXSTEP=2n``, and
qinj.sp stops a transient as soon as an X node passes -0.3 V or 2.3 V,
so that the next solver starts at once.

From run a4_lines-m10 on, the study simulates a merged netlist
(``MERGE=yes``, ``embrik merge --kit sky130``), in which the parallel
fingers of each device are one instance with m and mult. The whole
a4_lines schematic falls from 2457 MOSFET instances to 253, and loading
it and solving one operating point takes 56 s and 1.4 GB, against 352 s
and 3.6 GB as built, at ss_cold on one core (scratch runs, not kept).
tests/test_merged.py holds a merged and an unmerged netlist of fingers
to the same current and charge within 1e-6.

12.5 Charge on the whole schematic
----------------------------------

Run a4_lines-g10 read the first 10 slots of qinj.sp (EN rising at
address 0, the eight address changes with EN high and EN falling) at
inputs 0, VDD/2 and VDD at all seven corners, on the merged schematic
with 12 us slots and Gear steps of at most 2 ns (``make study-channel
CANDIDATE=a4_lines BENCHES=qinj SLOTS=10 SLOT_US=12 METHOD=gear
MAXSTEP=2n JOBS=7 TAG=g10``). The worst edge of each corner and level
is listed below.

==========  ===================  ===================  ===================
Corner      Input 0              Input VDD/2          Input VDD
==========  ===================  ===================  ===================
tt          32.9 fC              27.0 fC              63.9 fC
ss_cold     27.3 fC              83.1 fC              75.3 fC
ss_hot      29.9 fC              30.0 fC              70.0 fC
ff_hot      27.1 fC              25.1 fC              64.6 fC
ff_cold     31.1 fC              31.0 fC              59.8 fC
sf          31.1 fC              27.0 fC              62.4 fC
fs          33.5 fC              26.6 fC              64.4 fC
==========  ===================  ===================  ===================

Every run solved with its first solver, and each figure is the opening
of a channel, on an address change or on EN falling. At input 0 every
corner meets the row with at most 33.5 fC (fs), and at VDD/2 every
corner but ss_cold with at most 31.0 fC. At VDD every corner misses, by
up to 75.3 fC at ss_cold, and at ss_cold with the inputs at VDD/2 every
opening edge reads 82.9 to 83.1 fC, the worst of the run (S0 rising at
address 2), where the other corners read 25 to 31 fC. Why ss_cold at
VDD/2 reads so much more was not found in this step. EN rising, which
closes a channel with OUT driven just before, reads at most 19.4, 13.5
and 39.8 fC at the three levels. The run took 106 minutes for all seven
corners side by side, sharing the machine with the supply and CI runs,
and each corner held at most 1.16 GB.

Earlier runs agree with these figures. Run a4_lines-m10, the same
netlist and decks with trapezoidal steps of at most 10 ns, completed tt
and ss_hot at every level and five more corners at some levels. Its
worst edge per corner and level lies within 2.2 fC of run a4_lines-g10,
and within 5.0 fC at ss_cold with the inputs at VDD/2. On the first two
edges at VDD/2, the merged netlist of run a4_lines-m10 reads 26.92 and
24.70 fC at tt and ff_hot against 26.87 and 24.30 fC for the netlist as
built (run a4_lines-s2_l50, before the bypass). The runs before the
bypass (a4_lines-qinj12, qinj12b, s2_l50, s2_l100, s2b_l50 and s2b_l100)
are kept in their run folders and are not repeated here.

The openings at VDD miss the row. From the runs before the bypass, the
address change at VDD was taken for the sum of two kicks of one sign,
an opening and a closing, kept by OUT while it floats between them. Run
a4_lines-g10 does not bear that out. EN falling opens channel 0 with no
channel closing after it, and reads the same as the address changes
within 0.5 fC at tt and sf (63.9 and 62.4 fC). The opening at VDD on the
whole schematic is therefore about twice the one-channel deck's (29.3 to
39.3 fC at VDD, ideal requests, section 12.1), and what adds the rest
(the sequencer's own line edges, the three idle channels on OUT or OUT
floating after the opening) was not separated in this step.

M's lowest level over all edges is -0.128 V (ss_cold, input 0), against
-0.32 V with a fast TG1 edge in the feasibility study of the SKY130
channel, section 8, so TG1's slow lines keep M near its level on the
whole schematic as on one channel. The TG1 edge's share was separated
on one channel only (section 12.1).

The two slots that follow the walk (an EN pulse of 2 us, and an address
change that returns after 6 us, during the new channel's TG2 ramp) need
16 us slots on this candidate, and all 27 slots would take about two
hours a level at the pace of run a4_lines-g10. Runs of them at tt with
the inputs at VDD/2 and VDD (runs a4_lines-g27_l50 and
a4_lines-g27_l100) were stopped before they ended, so these two edges
are read on stand-ins only (tests/test_qinj_bench.py).

12.6 Supply
-----------

The lines draw current only while they move and no reference is used, so
the static supply is the sequencer's leakage. benches/supply.sp solved
every state of six corners (run a4_lines-msupply, three corners side by
side, 4.6 to 14.3 minutes a corner on one core, at most 1.28 GB), with
the worst state of each listed below.

=========  ============  =================================  ============
Corner     Worst         State                              Least
=========  ============  =================================  ============
tt         6.09 nA       EN low, address 3, input 0         2.95 nA
ss_cold    10.82 nA      EN high, address 3, input 0        2.25 nA
ss_hot     5.43 nA       EN low, address 0, input 0         2.60 nA
ff_hot     11.60 nA      EN low, address 1, input 0         6.23 nA
ff_cold    no figure     see below
sf         6.15 nA       EN low, address 3, input 0         2.99 nA
fs         8.69 nA       EN high, address 1, input VDD/2    2.93 nA
=========  ============  =================================  ============

Each state is read at the end of a 1 us transient that releases the
bypass of section 12.4. At tt with EN high at address 0 this reads 5.020
and 3.723 nA at inputs 0 and VDD/2, the same to 0.01 % as a plain
operating point of that state followed by a 5 us transient, in which
the current stays at 5.020 nA (scratch runs, not kept).

At ff_cold the run read 6 of the 24 states (4.23 to 8.21 nA) and then,
with EN high at address 2 and the inputs at 0, two solvers found
operating points with every resistor in range that read 7.28 and 13.73
nA. The sequencer's latches hold either state at DC, and an operating
point cannot tell which of them a sequence reaches, so the run was
stopped and ff_cold has no figure from supply.sp.

qinj.sp now also prints the supply at the end of every slot, in the
state that the slot's edge left, 12 us after the edge in these runs.
After EN rises the slot ends read close to supply.sp, but after an
address change they still carry the tail of the last replica's charge.
A scratch run at ss_hot with the inputs at 0 and 60 us slots (not kept)
read 11.06 uA 6 us after S0 rose, 107.2 nA at 12 us, 4.94 nA at 24 us
and 4.52 nA at 59 us, against 4.45 nA from supply.sp with EN high at
address 1. The largest slot end of each corner in run a4_lines-g10 is
therefore an upper bound of the static supply, listed below with the
state that the walk reached.

=========  ==============  ================================  ==============
Corner     Largest         Slot end                          After EN rises
=========  ==============  ================================  ==============
tt         21.87 nA        S0 falling at address 1, input 0  6.17 nA
ss_cold    70.32 nA        S0 rising at address 0, input 0   7.89 nA
ss_hot     116.94 nA       S0 rising at address 0, input 0   8.93 nA
ff_hot     13.21 nA        S1 falling at address 3, VDD      10.18 nA
ff_cold    9.28 nA         EN falling at address 0, input 0  7.63 nA
sf         23.73 nA        S0 rising at address 0, input 0   6.18 nA
fs         20.46 nA        S1 falling at address 3, input 0  6.19 nA
=========  ==============  ================================  ==============

The last column is the largest slot end after EN rises at address 0,
over the three input levels.

At ff_cold, where the replicas are fastest, the 30 slot ends read 4.57
to 9.28 nA, which bounds the static supply there. The supply row's limit
is 1000 nA, and the largest static figure read is 11.60 nA (ff_hot, EN
low).

12.7 What remains
-----------------

Attempt 4's lines are chosen and drawn in the builder. On one channel
they meet the charge row at every corner and level with at most 46.1 fC
(8 % margin, short of 20 %), and on the whole schematic at inputs 0 and
VDD/2 at every corner but ss_cold, with at most 33.5 fC. The opening
edges miss at VDD at every corner (59.8 to 75.3 fC) and at ss_cold at
VDD/2 (83.1 fC). The supply stays under 12 nA of static current at every
corner read. Three things are left for the second half of attempt 4. The
openings at VDD must come down, and what the whole schematic adds to the
one-channel figure must be found first, before the lines' skew and the
dummy share (DR38) are set again. The slow replicas make an address edge
take 8 to 11 us (DR36), so a 10-slot transient takes 30 to 40 minutes
even merged. And the false state stays possible in every bench of the
whole schematic. ron.sp still gives no figure at an input of 0 (section
8), and supply.sp cannot tell which latch state a sequence reaches
(section 12.6). Design review DR34 asks for the plan's review before TG2
is sized again, because the drawn channel adds about 94 fC at VDD
through the coupling between M and OUT. Section 13 takes these up.

13 Attempt 4, second half: TG2 split at G
=========================================

13.1 Where the opening charge came from
---------------------------------------

studies/channel_sizing/benches/stages.sp closes channel 0 with EN and
opens it again 12 us later, and prints OUT's move at the moment each of
the channel's lines crosses VDD/2, with the extremes of M, G and the
body nets. On the a4_lines schematic with the inputs at VDD (run
a4_lines-stages100, tt, ss_cold and ff_hot) the largest excursion of the
opening lay 1 ns after the shunt's line crossed VDD/2, at 63.8, 75.1
and 64.6 fC. OUT had moved 13.4, -4.2 and 14.9 fC by the time TG1's
line crossed, and kept -5.6 fC at ss_cold by the end of the slot, so
most of the figure is a spike. M falls from VDD to VSS within a few ns
when the shunt closes, while TG2 is open and its bodies are held only by
the 0.84/4 um rail switches.

Candidate a4_shunt (a4_lines with the shunt's lines ramped through
184 kohm into 0.8 pF) read 31.3 and 28.3 fC on the same opening at tt
and ff_hot (run a4_shunt-stages). The plan's review of that change
(design review DR40 to DR48) showed that it leaves DR34, because the
drawn channel's 47.5 fF from M to OUT keeps a step of 85 fC at VDD
whatever M's rate, and proposed instead to split TG2 at a node G held by
a MIM capacitor (DR46). The one-channel deck shows the same mechanism on
the closing side: with the shunt slowed (``SET=shunt=300n``) the opening
at VDD on one channel fell from 35.4 to 33.0 fC at tt, and the closing
peak of 32.9 fC sits where TG1 closes and M rises to VDD while TG2 is
still open (scratch transient of run lines-f_sh at tt, not kept).

13.2 The split channel
----------------------

A description that names tg2a_n and tg2a_p splits TG2 (builder
embrik/cells/amux4_switched.py). TG2a runs from M to a node G and TG2b,
the description's tg2_n and tg2_p, from G to OUT. TG2a's wells follow M
and TG2b's follow G through the node switches, each well with its own
rail switch, and g_c puts a MIM capacitor from G to VSS. The sequencer
gains a stage tg2a between tg1 and tg2 with RC lines like TG1's, so
that TG2a closes before TG2b and opens after it. When the channel opens,
TG2b is open before M moves, and M's fall to VSS reaches OUT only
through TG2a's coupling to G, held by g_c, and TG2b's coupling from G.
tests/test_amux4_switched.py checks the split netlist, the wells, the
refused descriptions and, at switch level, the closing order, its
reverse on opening and break-before-make on an address change.

Both halves are in series, so each must conduct about twice as well as
the single TG2 for the same ron. At ss_cold, where ron peaks near 0.6
VDD and the PMOS carries most of the current, one channel of the drawn
netlist with a single TG2 of the intended half's size in place of TG2
reads (benches/ron_channel.sp):

==============  =====================================  ==========  ===============================
Description     TG2 in place                           ss_cold     Run
==============  =====================================  ==========  ===============================
ch_a            NMOS 98 um, PMOS 238 um, L 0.15 um     801.2 ohm   ronch-cha
ch_b_none       NMOS 98 um, PMOS 364 um, L 0.25 um     1278.2 ohm  ronch-chb_none
ch_b_n8         NMOS 56 um, PMOS 364 um, L 0.25 um     1506.6 ohm  ronch-chb_n8
ch_b_n6         NMOS 42 um, PMOS 364 um, L 0.25 um     1648.5 ohm  ronch-chb_n6
ch_b_ns         NMOS 98 um at 0.15 um, PMOS 364 um     1295.1 ohm  ronch-chb_ns
==============  =====================================  ==========  ===============================

The drawn channel with its single TG2 (98 and 154 um) reads 1867.2 ohm
there (section 10). TG2b keeps its NMOS at 98 um, because narrower
NMOS devices raise ron at the peak, and at 0.25 um, which reads no
better at 0.15 um. TG2a is at minimum length with its PMOS at 392 um.
The PMOS at 0.15 um leaks about 3.5 nA per um at ff, 27 C (design review
DR44), but TG2a's leakage runs from G to M and is fed only by TG2b's
leakage from OUT, so it pins G near M while the channel is open and
costs neither OUT's leakage nor the supply. These are ron_channel.sp's
figures on a single TG2 (runs on 2026-12-26 under
build/studies/channel_sizing/runs/), so ron of the split is estimated
at 801 + 1278 - 394 = 1685 ohm with TG2a's PMOS at 238 um, where 394 ohm
is the resistor and TG1 counted twice, and lower with 392 um.

13.3 TG2b and its lines on one channel
--------------------------------------

When the channel opens, TG2a still conducts while TG2b's lines ramp,
so TG2b sees G held by the input as the one-channel deck sees M. TG2b
and its lines were therefore sized on studies/channel_sizing/benches/
lines_fixed.sp with TG2b in the place of TG2 (descriptions ch_b_* in
studies/channel_sizing/candidates/). The target ``make study-lines``
takes the channel's description as CHANNEL, and COMP puts a MIM
capacitor from OUT to T2. Each run read seven corners at the three
levels on 2026-12-26, with line resistors of 0.35 x 10 um. The worst
edge of each level is listed below with its corner, and the settings
give the T2 and T2B capacitors' sides in um.

=================  ==================================  ==================  ==================  ==================
Run                Channel and settings                Input 0             Input VDD/2         Input VDD
=================  ==================================  ==================  ==================  ==================
lines-b_d25_c28    dummies 25 % of TG2b, 28/28         57.9 fC (ss_cold)   155.1 fC (ff_cold)  128.6 fC (sf)
lines-b_d50_c28    dummies 50 % of TG2b, 28/28         107.3 fC (ss_cold)  246.2 fC (ss_cold)  212.8 fC (ss_cold)
lines-b_none_k0    no dummies, 28/28                   21.0 fC (ff_cold)   21.0 fC (sf)        43.8 fC (ss_hot)
lines-b_none_k5    no dummies, COMP=5                  50.6 fC (ss_cold)   112.2 fC (ss_cold)  77.8 fC (ss_cold)
lines-c_none_24    no dummies, 24/28                   21.0 fC (ff_cold)   20.3 fC (sf)        46.4 fC (ff_cold)
lines-c_none_32    no dummies, 32/28                   21.0 fC (ff_cold)   22.4 fC (sf)        46.9 fC (ss_hot)
lines-d_n8         NMOS 56 um, no dummies              21.1 fC (ff_cold)   45.2 fC (ff_hot)    48.6 fC (ff_cold)
lines-e_r18        no dummies, 28/28, 18 um lines      21.1 fC (ff_cold)   21.8 fC (sf)        49.1 fC (ss_hot)
lines-c_p2_28      PMOS dummy 14 um, 28/28             26.7 fC (ff_cold)   52.1 fC (ff_cold)   56.9 fC (ss_hot)
lines-f_sh         no dummies, shunt 300 ns            21.0 fC (ff_cold)   18.0 fC (ff_hot)    41.5 fC (ff_cold)
lines-g_pw2        PMOS dummy 2 x 2 um, shunt 300 ns   21.0 fC (ff_cold)   21.6 fC (ff_cold)   38.5 fC (ss_hot)
lines-g_pw3        PMOS dummy 2 x 3 um, shunt 300 ns   21.0 fC (ff_cold)   26.1 fC (ff_cold)   38.6 fC (ss_hot)
=================  ==================================  ==================  ==================  ==================

Half-width antiphase dummies, which cancel the overlap charge of a fast
edge, are far too large for RC lines: as the lines ramp, most of TG2b's
channel charge returns through TG2a to the input, while a dummy takes
all of its own channel charge from OUT. On the drawn channel's TG2 with half-width
dummies and T2 and T2B capacitors of 20 to 24 um (runs lines-half_*) the
worst edge was 94.6 to 126.4 fC, and with TG2b's wider
PMOS, 25 % dummies read up to 155 fC (table above; the runs of 35 %
dummies, lines-b_d35_*, and of the other 50 % settings were stopped
after four to six corners with 134.8 to 255.8 fC). Without dummies the
inputs at 0 and VDD/2 read at most 22.4 fC, and the worst edge is at
VDD. A fixed capacitor from OUT to T2 (COMP) adds charge of the same
sign, and neither the ratio of the line capacitors nor slower lines
bring the edges at VDD under 43 fC. A small PMOS dummy on T2 takes up
part of the charge that TG2b's PMOS leaves when it opens with OUT high,
and 2 x 2 to 2 x 3 um lowered the opening at VDD from 41.5 to 37.3 and
35.7 fC at ff_cold. The runs marked shunt 300 ns slow the deck's ideal
shunt, which stands in for the split: on one channel M's fast moves
reach OUT through the open TG2, which the split removes. The remaining
worst edge of those runs, 38.5 fC at ss_hot, is the closing with the
inputs at VDD, at the moment TG1 closes and M rises while TG2 is still
open, which the split also removes. Candidate a4_split2 takes the 2 x
3 um dummy.

13.4 False states of every res_xhigh_po
---------------------------------------

The bypass of section 12.4 did not hold the split candidates. On
a4_split at tt with the inputs at VDD, every solver of stages.sp found
an operating point with X1 and X3 0.154 V below their inputs, which is
154 mA through the bypass, and a second state held T1B of channel 0 at
-9.1e14 V with 6.35 mA from VDD (scratch operating points of run
a4_split-stages3's deck, not kept). The kit's res_xhigh_po is two heads
of about 27 ohm around a body whose resistance falls with its voltage,
turns negative past about 7 V for the series resistor and grows in
proportion to the voltage far beyond, where the body's current tends to
a constant. A body can therefore stand at a large voltage with about
150 mA circulating through its heads, even with its pins shorted, and
the line resistors, whose negative branch lies past 130 V, can stand
anywhere far beyond it.

``embrik limiters`` (embrik/views/limiters.py) writes a B-source across
the body of every res_xhigh_po under the top cell, which carries nothing
while the body holds less than 3 V and 1 A a volt beyond. ``make
study-channel`` puts them into every deck of a candidate's run. No
state of the block puts more than VDD across a body, and with every
resistor's pins within 1 V of the rails, which stages.sp checks for X
and every line, no body can reach 3 V, so the limiters carry no current
in a state that the decks accept. With them the same operating point
read X within 0.16 uV of its input, T1B at VDD and 4.7 nA from VDD.
tests/test_limiters.py holds the limiter just past 3 V on both sides and
reads the kit's series resistor at 1.8 V with and without it to within
1e-9. A first form with a squared characteristic overflowed ngspice's
arithmetic on diverging Newton steps in ron.sp's solvers (run
a4_split-ron1), which voids a run, so the limiter is linear.

13.5 Candidate a4_split2 at seven corners
-----------------------------------------

Candidate a4_split2 (studies/channel_sizing/candidates/a4_split2.yaml)
is a4_lines with TG2 split: TG2a NMOS 98 um and PMOS 392 um at
0.15 um, TG2b NMOS 98 um and PMOS 364 um at 0.25 um, 1.8 pF (30 x
30 um) on G, a 2 x 3 um PMOS dummy on OUT on T2, TG2b's lines through
0.35 x 10 um into 28 x 28 um (1.57 pF) each, and TG2a's lines through
0.35 x 25 um with a replica of 0.35 x 115 um into 0.8 pF. It replaces
cells/sky130/amux4_switched.yaml. Its schematic was run at the seven
corners with the limiters of section 13.4 (``make study-channel
CANDIDATE=a4_split2`` with BENCHES and TAG as named below, on 2026-12-26).

The charge of EN rising (a closing) and EN falling (an opening) at
address 0 at the three levels from ideal sources is listed below, from
stages.sp (run a4_split2-rows_stages), each as closing / opening.

=========  ===================  ===================  ===================
Corner     Input 0              Input VDD/2          Input VDD
=========  ===================  ===================  ===================
tt         38.9 / 22.2 fC       9.1 / 16.8 fC        21.7 / 33.8 fC
ss_cold    35.9 / 15.6 fC       11.1 / 53.7 fC       17.7 / 19.9 fC
ss_hot     15.5 / 16.2 fC       10.3 / 16.0 fC       40.5 / 27.3 fC
ff_hot     22.7 / 22.6 fC       7.9 / 21.9 fC        27.2 / 33.4 fC
ff_cold    33.4 / 29.9 fC       9.5 / 15.8 fC        20.7 / 42.4 fC
sf         34.5 / 21.2 fC       11.4 / 10.0 fC       23.4 / 31.3 fC
fs         41.4 / 22.8 fC       7.8 / 23.6 fC        20.7 / 40.4 fC
=========  ===================  ===================  ===================

Every edge meets the 50 fC row but one: the opening at ss_cold with the
inputs at VDD/2 reads 53.7 fC, and OUT keeps -51.7 fC of it. OUT had
already moved -46.6 fC when T2 crossed VDD/2, 130 ns after the rail
stage put the bodies on their rails, so TG2b stops conducting early in
its lines' ramps there. At 1.62 V and -40 C both of TG2b's devices are
barely on at mid-supply once their bodies sit at the rails, and OUT
floats while most of both ramps is still to come. Without the PMOS dummy
(a4_split) the same edge reads 43.8 fC (run a4_split-l50), and with
7.2 pF on G (a4_split3) 51.0 fC (run a4_split3-l50), so the dummy adds
about 10 fC there and G's capacitor is not the cause. The worst edges
elsewhere are the opening at VDD at ff_cold (42.4 fC) and fs (40.4 fC),
the closing at VDD at ss_hot (40.5 fC) and the closing at 0 at fs
(41.4 fC), so the row's margin is 15 % at best outside ss_cold, short of
the 20 % aimed for.

The other rows at the seven corners are listed below (runs
a4_split2-rows_ra for ron and ac, FORM=sizing on channel 0, and
a4_split2-rows_ls2 for leakage at 27 C and supply).

=========  ============  ==============  ============  ============  ============
Corner     ron           Leakage, 27 C   Supply        Isolation     Bandwidth
=========  ============  ==============  ============  ============  ============
tt         389.5 ohm     no figure       7.21 nA       not read      not read
ss_cold    1484.3 ohm    12.7 pA         5.43 nA       not read      not read
ss_hot     478.4 ohm     12.7 pA         15.37 nA      not read      not read
ff_hot     299.9 ohm     85.6 pA         14.64 nA      not read      not read
ff_cold    316.7 ohm     85.6 pA         no figure     not read      not read
sf         398.6 ohm     50.8 pA         no figure     not read      not read
fs         382.7 ohm     20.9 pA         no figure     not read      not read
=========  ============  ==============  ============  ============  ============

Ron meets its row at every corner, input 0 included, with 1484.3 ohm at
ss_cold (26 % margin, against 1810.5 ohm for attempt 3 and 1864.1 ohm
for a4_lines with the same deck, run a4_lines-ronzero). Leakage is the
larger of the two directions, at most 85.6 pA at ff (57 % margin). At
tt, leak.sp's solvers found no state that kept every series resistor in
range within 45 minutes (a resistor at 3.42 V, beyond the limiters'
threshold), and the run was stopped with no figure. The supply is the
worst state of supply.sp, at most 15.37 nA (ss_hot), against 1000 nA.
Isolation and bandwidth were not read on a4_split2: ac.sp's run at
ss_cold was voided by an ngspice error from the kit's resistor body on a
diverging Newton step of one of its solvers, and the three ac runs were
stopped after 17 to 21 minutes of CPU to leave the machine to the
mismatch run. By hand, 1484.3 ohm at the Ron peak into 10 pF and
about 0.5 pF of OUT's own junctions gives 10.2 MHz at ss_cold, which is
an estimate and not a reading.

13.6 Charge over mismatch
-------------------------

qinj_edge.sp read EN falling at address 0 with the inputs at VDD, the
worst edge and level at tt (33.8 fC on the nominal schematic, section
13.5), over mismatch samples with fixed seeds at tt, with its setup and
slot cut to 5 and 8 us (row charge_mismatch of
studies/channel_sizing/channel_sky130.toml, run a4_split2-mismatch,
``signoff sim ... qinj_edge --samples 30``). The run was stopped for
time after 21 of its 30 samples had read, seeds 1 to 21. They read
33.09 to 34.30 fC (sample 14 the largest), with a mean of
33.56 fC and a standard deviation of 0.32 fC, so mismatch
moves this edge by about 1 fC against the 50 fC row. The worst edge at
the corners, the opening at ss_cold with the inputs at VDD/2, reads
16.8 fC at tt and was not run over mismatch. A first run with a 6 us
slot ended every sample with the deck's error for a line crossing too
late for its window, and an earlier one lost samples to the kernel's
memory limit, so neither is counted.

13.7 Bench time and memory
--------------------------

The whole a4_split2 schematic, merged, holds 1.3 to 1.6 GB in ngspice
for every bench, so about twelve runs fit the machine's 23 GB beside
the operating system, and the runs of this section shared its 8 cores
with up to fifteen others. Runs that the kernel ended for memory while
more than sixteen ran at once are not counted. The times below are wall times under that load, from each run
folder's files, with the peak memory sampled every 20 s.

==================  =============================  ================  ==========
Bench               Runs                           Wall time a run   Peak
==================  =============================  ================  ==========
stages.sp           7 corners, 3 levels each       63 to 68 min      1.29 GB
ron.sp              7 corners, channel 0           7.9 to 20.1 min   1.62 GB
leak.sp             6 corners with a figure        0.5 to 2.8 min    1.28 GB
supply.sp           4 corners                      12.9 to 21.8 min  1.28 GB
qinj_edge.sp        21 mismatch samples at tt      14.5 to 15.6 min  1.29 GB
ac.sp               3 corners, stopped             no figure         1.71 GB
==================  =============================  ================  ==========

The stages.sp runs shared the machine with up to fifteen others, so its
time alone is about a third of the figure above. ron.sp's staircases
take about three times the old DC sweep on the extracted attempt 1
block at tt (156 s against 54 s, and ac.sp 377 s against 110 s).

qinj.sp's walk of ten 12 us slots is not run on the split candidates,
because at these rates it would take about an hour a level. Its edges
are read instead by stages.sp (EN rising and falling, the closing and
the opening of a channel, at three levels in one run a corner) and by
benches/qinj_edge.sp, which runs one edge from the state that the
closing before it settles into, with ngspice's own step and the Gear
form as its fallback. On the drawn attempt 1 block at tt, EN falling at
VDD/2 read 14.3594 fC with ngspice's own step and the same with steps of
at most 1 ns (a copy of the deck, run of 2026-12-26 under /tmp, not
kept), and 14.28 fC in the CI run of qinj.sp with 10 ns trapezoidal
steps. The address changes with EN high and the walk's other edges were
not read on a4_split2, because its runs of qinj_edge.sp with S0 rising
at VDD were stopped to leave the machine to the mismatch run.


13.8 Chosen design and margins
------------------------------

Candidate a4_split2 is written to cells/sky130/amux4_switched.yaml for
step 7 to draw. Its worst schematic figures are listed below.

==========  =============  ========================  ===============  ============
Row         Limit          Worst on the schematic    Corner           Margin
==========  =============  ========================  ===============  ============
ron         2000 ohm max   1484.3 ohm                ss_cold          26 %
leakage     200 pA max     85.6 pA                   ff, 27 C         57 %
supply      1000 nA max    15.37 nA                  ss_hot           98 %
charge      50 fC max      53.7 fC                   ss_cold, VDD/2   missed
isolation   60 dB min      not read                                   none
bandwidth   5 MHz min      10.2 MHz by hand          ss_cold          estimate
==========  =============  ========================  ===============  ============

Leakage has no figure at tt, supply none at ff_cold, sf and fs, whose
runs were stopped for time, and the charge row's address change from
channel 0 to 1 fails at ss_cold with the inputs at VDD/2, while the
other address changes were not read on this candidate (section 13.7).

13.9 What remains
-----------------

The split removes the fast moves of M from OUT's side, so the openings
at VDD that reached 75 fC on a4_lines read at most 42.4 fC, and ron has
the 20 % margin aimed for. Charge misses in one place, the opening at
ss_cold with the inputs at VDD/2, where the rail stage leaves TG2b too
weak to conduct through its lines' ramps. Moving TG2b's bodies to their
rails after TG2b opens, or holding TG2b's gate lines nearer their
middle while the bodies move, would address it, and both are changes
of the switching sequence that need the plan's review first. Elsewhere
the margin on charge is 15 %, short of 20 %. Isolation, bandwidth, the
other address changes and leakage at tt are still to be read on this
candidate, and the drawn split channel must show that G holds off the
coupling of DR34 after extraction.
