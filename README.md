# embrik

embrik draws the analog I/O corner of sensor chips on SKY130 and IHP SG13G2. Each cell is described once in YAML (cells/KIT/CELL.yaml), and the project's own klayout.db generators and netlist writer turn the description into a GDS and a SPICE netlist under build/. The first block is amux4, a 4:1 analog input multiplexer with T-switch channels, pad clamps and series resistors. The whole block, its channel and the channel's T-switch are drawn on SKY130 today.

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
| studies/ | short decks behind the figures of the design review |

## 4 Status

The amux4, channel and tswitch cells pass DRC, LVS and extraction on SKY130, and their figures are in doc/amux4.rst, doc/channel.rst and doc/tswitch.rst. `make checks` runs the project's dummy and ring checks on every built cell. Every row of the specification that is not met or not built yet stands in signoff/pending with its reason, and doc/design_review.rst lists the faults found in the plan and what covers them.

## 5 Cell descriptions

A description names the cell, the kit, the supply and every device size. Every bad input stops the build with a message that names the file, the key and the reason, and nothing is written to build/.

```
cell:   tswitch
kit:    sky130
supply: 1.8
devices:
  tg1_n: {device: nfet_01v8, width: 5.0, length: 0.15, fingers: 8}
```

Width is per finger, in um. Every device is drawn with dummy gates on both sides and at least 2.0 um of dummy diffusion beyond its outermost active gate, and sits in its own closed guard ring.
