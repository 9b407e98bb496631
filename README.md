# exlatch

exlatch generates upset-hardened latch storage cells for the IHP SG13G2 process at 1.2 V. The bit cell is a guard-gate latch: a clocked C-element restores the storage node from the output and from a delayed copy of it, so a single-event transient shorter than the delay chain cannot flip the bit. The delay depth is a parameter. The cells sit in 3.78 um rows on the kit's CoreSite and abut sg13g2_stdcell cells.

## Setting up

You need a Debian machine with the tools below on PATH and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every cell: the kit's DRC and LVS, extraction, LEF, abutment and the specification |
| Python 3.11 (`python3.11`) | the generator, in its own environment `.venv` |
| OpenROAD | placement and routing of the sampler block and the 8x8 register files |
| ngspice | characterisation, and `signoff` |
| Magic, netgen, KLayout | called by `signoff` |
| Icarus Verilog, Yosys | the Verilog model tests, and `signoff` |
| make, patch, rsync | the build, and `signoff` |

Two commands then do everything on a fresh clone. The first runs the main job, which builds every cell and its views into `build/`. The second rebuilds everything from source and runs the unit tests and signoff:

```
make
make test
```

Either command first creates `.venv` with the pinned Python packages when it is missing or older than `pyproject.toml` or `constraints.txt`. Among them are lclayout 0.0.18 (LibreCell), which places and routes transistors, and the klayout 0.29 Python module, which post-processes GDS, writes the LEF abstracts, draws cells and streams the block. lclayout needs klayout below 0.30, because klayout 0.30 rejects a Region conversion in lclayout's notch filler. `constraints.txt` also pins the graph and solver packages that lclayout routes with, so that a rebuilt layout equals the committed one. The kit's own KLayout scripts keep running on the system's KLayout.

`.ci/run` is what CI runs. It installs any missing system package and runs `make test`, and it passes with an empty `HOME`. Each stage prints its time.

## Running a single step

The Makefile runs the generator one step at a time through the `exlatch` command, which `.venv/bin/exlatch` and `.venv/bin/python -m exlatch` both give. `exlatch --help` lists the steps, and `exlatch STEP --help` gives the options of one.

| Step | What it does |
|---|---|
| `netlists` | writes the transistor schematic of every cell into `build/spice` |
| `layout` | lays out the cells named with `--cell`, or every cell with `--all`, into `build/gds`, each on the path that the path rule picks (the guide Cells) |
| `lef` | writes the LEF abstract of each layout into `build/lef` |
| `characterise` | simulates the extracted cells in ngspice and writes one Liberty library per corner into `build/lib` |
| `verilog` | writes the Verilog model of every cell into `build/verilog`, with path delays and timing checks read from the typical Liberty (`--lib`) |
| `area` | holds the area inside each cell boundary to the specification's limits |
| `study` | measures the guard delay of a bit (`study guard --cell CELL`), or checks it stage by stage (`study stages`) |
| `block` | places and routes the sampler block (`block sampler`) or an 8x8 register file (`block array --depth 2` or `4`, or `block array --kit` for the same file of kit cells) into `build/block` |

An unknown step, or a delay depth that the bit cell cannot be built with, is refused with one line naming the value and exit status 2, and nothing is written.

## Sign-off

Sign-off is the `signoff` command, installed on the machine. `make test` runs `signoff run signoff/exlatch.toml` on what it has just built and fails when signoff fails. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints. That file is the one list of what the library does not meet yet, together with every cell, specification row and planted fault that is not built yet.

Where signoff itself cannot serve the design, the row in `signoff/pending` starts with `tool:` and says what was seen, and a small check of the project's own stands in. The specification's cell-area rows are such a case. signoff judges them on the bounding box of every layer, which takes in the rails and NWell that overhang the cell edge by design, so `make test` holds the area inside the cell boundary to the same limits with `exlatch area`.

signoff also judges both register files and the kit-cell array as blocks: the kit's DRC and LVS, their LEF, and their logic after extraction against the behavioural model `exlatch/array/register_file.v`. Its bench `array_area` gives the specification's ratio of each register file's area per bit to the kit-cell array's. `make test` then measures the word-line skew in the extracted arrays (`make array-skew`), where an edge past 10 ps fails unless it is listed in `signoff/pending`, times the guard delay of the bits inside the extracted arrays against the specification's guard-delay rows (`make array-guard`), where a row that fails is a miss only if it is listed there too, times the three routed arrays in OpenSTA at both corners (`make array-timing`), and writes every word of each extracted register file in back-to-back cycles at the write timing that the guide states (`make array-writes`), where a word that loses a bit fails unless it is listed in `signoff/pending`. `make write-timing` searches that write timing again after a change to the arrays.

The benches `array_strike_d2` and `array_strike_d4` strike the periphery of a word slice of each register file, built from the extracted cells with the wiring of the routed array, and hold the least charge that corrupts a word to the specification's rows against the kit latch and the bit. `make test` checks the slice at one point against the whole extracted depth-2 array (`make array-strike`), and fails unless the array keeps the word 3% below the slice's charge and loses it 3% above. `make kit-word` strikes the same slice of kit cells at the typical corner for the study guide, outside `make test`, and `make study-table` then writes the study guide's tables from the last signoff run.

signoff simulates each setup, hold and pulse width at one table point only, while a timer reads them between points. `make test` therefore also runs `python -m exlatch.characterise.between`, which tries the bits and the clock gate in ngspice at the values that the new libraries give between their points, and the bits again with Q_N at its max_capacitance, and fails unless each one holds or is listed in `signoff/pending` (the guide Characterisation).

`signoff/exlatch.limits.toml` holds the specification's limits and corners. It is a locked copy, and `signoff run` compares it with the locked original on every run, so you never edit it here.

## What is built

| Cell | Function | Layout path |
|---|---|---|
| exl_celem2_1 | inverting two-input C-element with a conditional keeper | draw |
| exl_gglatch_d2_1 | guard-gate latch bit, delay depth 2 | draw |
| exl_gglatch_d4_1 | guard-gate latch bit, delay depth 4 | draw |
| exl_wcgate_1 | latch-based write-enable clock gate | draw |
| exl_wldrv_1 | word-line driver with W and W_N switching together | draw |
| exl_rdrv_1 | three-state read driver, inverting | lclayout |
| exl_tap_1 | well and substrate tie column, two sites | draw |
| exl_fill_1, exl_fill_2, exl_fill_4 | fill of one, two and four sites | draw |

| Block | Function |
|---|---|
| exlatch_array_d2 | 8x8 register file of depth-2 bits, 108.48 um by 30.24 um of rows |
| exlatch_array_d4 | 8x8 register file of depth-4 bits, 123.84 um by 30.24 um of rows |
| exlatch_array_kit | the same register file of kit cells (sg13g2_dlhq_1 bits), 135.36 um by 30.24 um of rows, the reference of the area ratio |

The guide 8x8 register file covers how you generate a register file, its ports, rows, area, write and read timing, the word-line skew that `make array-skew` measures in the routed arrays, and the area, timing and energy of the three arrays side by side.

The guide Cells gives the sizes and pins of each cell and the reason for its layout path. Each cell with transistors is laid out both by lclayout, with a Via1 landing kept free on every signal pin, and by klayout.db, and the build keeps the lclayout layout unless it does not route within the cell's iteration count, leaves a pin without a landing, or is wider. The read driver comes out 0.48 um narrower on lclayout. The other cells did not route within their counts and are drawn, and the tap and fills have no transistor for lclayout to place.

Each cell is built from `exlatch/netlists.py` into `build/spice`, laid out into `build/gds` and abstracted into `build/lef`. `signoff extract` writes its extracted netlist into `build/extracted`, which the characteriser simulates at each corner into `build/lib`. The Verilog models in `build/verilog` take their delays from the typical library. The sampler block, which places every row cell and has OpenROAD route it for signoff's routed check, and the two register files are built into `build/block` (the guides Blocks and 8x8 register file). The schematic, LEF, Liberty and Verilog views are committed in `views/`, and signoff holds them equal to the rebuilt ones. After a change that moves a view, run `make views` and commit the result. GDS and extraction output are never committed.

The guide Hardening study describes the guard-delay, critical-charge and node-spacing benches that signoff runs on the extracted bits, their figures at both corners and the checks of their methods, and the guide Characterisation how the libraries are measured.

A bit of another depth is generated with `exlatch netlists --depth 6`. The depth must be a positive even number, because the delayed copy must keep the polarity of the output. Only depths 2 and 4 are released.
