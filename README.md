# embrik

embrik draws the analog I/O corner of sensor chips on SKY130 and IHP SG13G2. Each cell is described once in YAML (cells/KIT/CELL.yaml), and the project's own klayout.db generators and netlist writer turn the description into a GDS and a SPICE netlist under build/. The first block is amux4, a 4:1 analog input multiplexer with T-switch channels, pad clamps and series resistors. The whole block, its channel and the channel's T-switch are drawn on SKY130 today. The channel that the sizing study chose is drawn with switched wells as channel_switched and tswitch_switched, and amux4_switched, the block built from it, is a schematic only until it is drawn.

## 1 Quick start

Two commands serve a fresh machine. The first sets up a virtual environment and builds every cell of every kit, and the second does the same and then runs every test, including the sign-off runs.

```
make
make check
```

`make plots` writes a PNG picture of each built layout beside its GDS, and `make studies` runs the decks behind the figures of doc/design_review.rst.

## 2 Tools

The flow needs the tools below on PATH, with PDK_ROOT naming the folder that holds the kits.

| Tool | Used for |
|---|---|
| signoff | sign-off of every block: DRC, LVS, extraction and the benches over corners |
| magic, netgen | extraction and LVS, called by signoff |
| ngspice | the benches in benches/, called by signoff |
| klayout | the generators (Python module) and the kit's DRC deck |

`signoff` is the project's sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints last.

The Python packages are klayout, numpy, scipy, jinja2 and PyYAML, with pytest for the tests. All of them are installed from PyPI by `make`.

## 3 Layout of the repository

The folders below hold the project.

| Folder | Contents |
|---|---|
| cells/ | one YAML description per cell and kit |
| embrik/ | the package: description checks, kit tables, generators, cell builders, view writers |
| benches/ | ngspice decks that signoff runs on the extracted netlists |
| signoff/ | one configuration per block, the locked limits copies and the pending list |
| tests/ | pytest tests, with cases/ (written here), fixtures/ (from elsewhere) and faults/ (patches) |
| doc/ | cell datasheets and the design review table |
| studies/ | short decks behind the figures of the design review, and the channel sizing study's candidates and configuration |

## 4 Status

The amux4, channel and tswitch cells pass DRC, LVS and extraction on SKY130, and their figures are in doc/amux4.rst, doc/channel.rst and doc/tswitch.rst. Every row of the amux4 specification is measured on the extracted block (section 7), and attempt 1 of the sizing study meets the supply and isolation rows. The size cases of the generators and their results are in doc/sizes.rst. The channel sizing study (doc/studies/channel_sizing.rst) chose in attempt 4 a switched-body channel whose TG2 is split at a node G held by a MIM capacitor (design review DR46), with RC lines for TG1 and both halves of TG2, and its description is cells/sky130/amux4_switched.yaml. Its schematic figures at every corner are in section 13 of the study. The attempt 3 channel is drawn as channel_switched, with its wells, body switches and rings (doc/channel.rst, section 8), and its extracted ron is held to the ron limit in the amux4 sign-off run. On its extraction the channel keeps its schematic's ron within 50 ohm and its leakage at 27 C within 0.1 pA, and its charge rises to about 100 fC with the input at VDD, because TG2 couples M to OUT (design review DR34). `make checks` runs the project's dummy and ring checks on every built cell. The ring check reads the net of every ring, so a switched well's body ring never counts as its guard. Every row of the specification that is not met or not built yet stands in signoff/pending with its reason, and doc/design_review.rst lists the faults found in the plan and what covers them.

## 5 Cell descriptions

A description names the builder (`cell`), the kit, the supply and every device size. A builder with a sequencer also takes `sequence`, the closing order of its stages. The cell takes its name from the `name` key, or else from the file's stem, so two sizes of one builder can be built side by side. Every bad input stops the build with one line that names the file, the key and the reason, and nothing is written to build/.

```
cell:   tswitch
kit:    sky130
supply: 1.8
devices:
  tg1_n: {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 8}
```

Width is per finger, in um. Every device is drawn with dummy gates on both sides and at least 2.0 um of dummy diffusion beyond its outermost active gate, and sits in its own closed guard ring.

A description accepts exactly the sizes that the generators draw clean, because both read the same limits: the kit table's minimums and model bins, and each device generator's own needs (embrik/layout/limits.py). The table below gives them for SKY130. Sizes lie on the 0.005 um grid.

| Device | Width | Length | Fingers |
|---|---|---|---|
| nfet_01v8, pfet_01v8 | 0.84 to 100 um | 0.15 to 100 um | 1 or more, even for the series switches of amux4 |
| diode_pw2nd_05v5, diode_pd2nw_05v5 | 0.29 um or more | 0.29 um or more | 1 or more |
| res_xhigh_po | 0.35, 0.69, 1.41, 2.85 or 5.73 um | 0.51 um or more | 1 |

The MOS minimum of 0.84 um holds the two met2 straps over each finger, above the kit's 0.42 um. The resistor minimum of 0.51 um is poly.1a on the body that Magic reads, which starts 0.08 um inside each head.

## 6 Size cases

The descriptions in tests/cases/sizes/ draw each builder at the edges of these limits, at widths that are odd multiples of the grid, at every resistor width, with long channels, at the sizing study's starting point, and with switched wells at the chosen size and at the narrowest finger. `make` builds them beside the cells, and `signoff run signoff/sizes_sky130.toml` runs them through DRC, LVS and extraction, with a bench (benches/sizes.sp) that requires each extracted case to switch. The bench is generated by benches/sizes.py, and `make size-bench` writes it again after a case is added. Cases that the descriptions refuse are in tests/cases/sizes/refused/, and tests/test_sizes.py checks that each refusal names its file and key.

## 7 Benches

Each row of the amux4 specification is measured by one ngspice deck in benches/, which signoff runs on the extracted block at every corner. The decks are listed below.

| Deck | Prints | Conditions |
|---|---|---|
| ron.sp | ron_ohm per channel | closed channel, input stepped from 0 to VDD and back in transient staircases, OUT 10 mV below |
| seq.sp | the sequencer's edge delays in ns | channel 0 closing, then the change to channel 1 |
| leak.sp | leak_pa for each direction | EN low, inputs at one rail and OUT at the other, gmin 1e-15 S |
| supply.sp | idd_na, and each state under its own name | every address, EN high and low, inputs at 0, VDD/2 and VDD |
| qinj.sp | charge_fc, and each edge and level under its own name | 10 pF on OUT, select edges along a walk of every edge from every state |
| ac.sp | iso_db, and bw_mhz per channel | 1 MHz through 1 kohm, and -3 dB into 10 pF at several levels and the Ron peak |
| ronmm.sp | ron_delta_ohm | Ron of every channel at VDD/2, 30 mismatch samples at tt |
| qinj_edge.sp | charge_fc of one edge | one select edge from the settled state before it, 10 pF on OUT |
| ron_channel.sp | ron_ohm | channel_switched alone, lines held closed, input swept from 0 to VDD in three passes that narrow onto the peak |

The kit's res_xhigh_po model has a body resistance that turns negative beyond about 7 V across it, so an operating point of the whole block can settle with a resistor node far outside the rails, most often when an open channel's input sits near VDD. The decks therefore check after every operating point that no series resistor carries more than 0.1 V. Each solve from scratch can land on such a state, because signoff runs ngspice in its hs mode, which solves every point of a DC sweep anew. ron.sp therefore reads each channel on two transient staircases, one climbing from 0 and one descending from VDD, each from an operating point with the series resistors bypassed, holds each level for 5 us and takes a reading only when the resistors, the gate lines and the reading have settled and both staircases agree within 1 %. ac.sp finds the Ron peak the same way, and leak.sp reaches each state by a transient as well. ronmm.sp keeps the open channels' inputs at VDD/2, and leak.sp and supply.sp, whose rows set every input to one level, accept a state only when two solvers that pass the check agree within 1 %. qinj.sp and supply.sp also bypass each series resistor while the operating point is found and remove the bypass smoothly over the first 30 ns of a transient, supply.sp reading each state at the end of 1 us, and both stop a transient as soon as an X node leaves the rails (doc/studies/channel_sizing.rst, section 12.4). qinj.sp prints the supply at the end of every slot as well. A deck that finds no such state stops with an error line, so the run gives no figure. Each deck's measurement is compared with hand figures on behavioural stand-ins in tests/test_*_bench.py. ron_channel.sp uses the same check on node X of the drawn channel, which carries a bare label for it.

CI runs qinj.sp over the first 10 of its 27 slots (EN rising and falling at address 0, and the eight address changes with EN high) and ac.sp at 0, VDD/2 and VDD beside the Ron peak. The edges left out are the address changes with EN low, the EN edges at addresses 1 to 3, an EN pulse shorter than the closing sequence and an address change that returns while the new channel's TG2 lines move. qinj.sp also prints the lowest and highest level of the four M nodes in each edge's window. `make characterise` runs both over their full sweeps (all 27 slots, every tenth of VDD) on the extracted block, with results in build/characterise/.

## 8 Channel sizing study

The channel of amux4 is sized on schematics before it is drawn (doc/studies/channel_sizing.rst). Each candidate is a description in studies/channel_sizing/candidates/ of the amux4_switched builder, named amux4 so that the benches take it unchanged, and is built into its own folder. studies/channel_sizing/channel_sky130.toml holds the candidates as schematic-only cells with the locked corners and rows, and `make study-channel CANDIDATE=NAME` runs the benches on the candidate's schematic with `signoff sim --schematic`. The variables CORNERS, BENCHES, JOBS and TAG choose what is run and where the results go (build/studies/channel_sizing/runs/). The study's copy of qinj.sp reads the four body lines of each channel as well and has 8 us slots, SLOTS sets how many of its 24 edges are read, FORM=sizing reads ron and ac on channel 0 alone. Every deck of a candidate's run carries a limiter across the body of each res_xhigh_po resistor (`embrik limiters NETLIST TARGET`), which carries nothing below 3 V and keeps the solvers off the kit model's false states (doc/studies/channel_sizing.rst, section 13.4). A candidate whose description names tg2a_n and tg2a_p has a split TG2, and the study reads its lines too. studies/channel_sizing/benches/stages.sp closes and opens channel 0 with EN and prints OUT's move at each line's crossing, and benches/qinj_edge.sp reads one select edge from the settled state before it, for the charge over mismatch (row charge_mismatch of channel_sky130.toml). The study's own decks in studies/channel_sizing/benches/ split Ron into its parts (split.sp), read the settling of the switched wells (wells.sp) and time the TG2 lines (edges.sp), each with stand-in tests in tests/. By default the candidate's schematic is simulated with the parallel fingers of each device merged into one instance with m and mult (`embrik merge --kit sky130 SOURCE TARGET`, MERGE=no turns it off), which makes no difference at the corners and cuts a whole a4_lines run from about 2.7 GB to about 1.1 GB, so JOBS must still leave memory for every run at once. studies/channel_sizing/channel_drawn_sky130.toml runs the drawn channel alone, with ron_channel.sp and the study's one-channel leakage and charge decks (studies/channel_sizing/benches/leak_channel.sp and qinj_channel.sp, lines driven by ideal ramps), through `signoff sim`, on its schematic with `--schematic` or on its extraction without. The charge deck takes about 16 minutes a corner on one core on the extraction, because of its 23073 wiring resistors, and seconds on the schematic. Attempt 4's lines are compared on one channel by `make study-lines`, which runs studies/channel_sizing/benches/lines_fixed.sp and lines_paired.sp on the drawn channel's schematic with its dummies' gates moved to ports of their own (studies/channel_sizing/lines_sky130.toml), with SET taking parameter changes of the decks as NAME=VALUE pairs, CHANNEL naming another channel description and COMP putting a MIM capacitor from OUT to T2. Candidate a4_lines closes in about 4 us and opens in about 4.6 us, so its qinj runs use SLOT_US=12 (slots of 12 us, 8 by default), and DURING, PULSE and LEVELS set the two late qinj slots' times and the input levels read. METHOD and MAXSTEP set qinj's integration (trapezoidal with steps of at most 10 ns by default), and the whole-schematic runs of attempt 4 use METHOD=gear MAXSTEP=2n, because longer trapezoidal steps can land a series resistor on the kit's negative body (doc/studies/channel_sizing.rst, section 12.4). The study's power-up bench (studies/channel_sizing/benches/powerup.sp, bench powerup of channel_sky130.toml) ramps VDD with EN low and high and fails when a channel conducts before its sequence allows. None of this runs in CI.
