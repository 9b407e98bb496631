8x8 register file
=================

The register file stores eight words of eight bits in guard-gate latches. Each word is one row of 3.78 um. A row head of kit cells at the left end holds the shared logic, and the word itself follows: a tap, the write-enable clock gate, the write word-line driver, the read word-line driver, eight bits each followed by its three-state read driver, and a tap at the right end. Writing is synchronous to the rising edge of CLK, and reading is asynchronous. Two arrays are released, ``exlatch_array_d2`` with the depth-2 bit and ``exlatch_array_d4`` with the depth-4 bit. A third, ``exlatch_array_kit``, is the same register file of kit cells and is the reference that the area, timing and energy figures below are set against.

Generating an array
-------------------

``make`` builds both arrays after the cells, beside the sampler block (the guide Blocks). To build one on its own from cells that are already built, you run:

.. code-block:: sh

   exlatch block array --depth 2

``--depth`` takes 2 or 4, and ``--kit`` builds the kit-cell array in place of either. ``--words`` and ``--bits`` give other sizes. The word count must be a power of two from 2 to 8, because each row head decodes the address with one NOR gate of at most four inputs, and a word needs at least one bit. Any other value is refused with one line that names it, and nothing is written. Only the 8x8 arrays are released and signed off. A size other than 8x8 is named with its size (``exlatch_array_d2_4x16``).

The command reads the library cells from ``signoff/exlatch.toml`` and the kit cells from the kit's ``sg13g2_stdcell`` views. A cell whose LEF is missing, or whose width is not a whole number of 0.48 um sites, stops the command before OpenROAD runs. The files go to ``build/block/NAME/``:

=================  ============================================================
File               Contents
=================  ============================================================
NAME.v             structural Verilog, one instance per cell
NAME.spice         the same structure as a SPICE subcircuit, in each cell's own
                   pin order, the schematic that signoff's LVS compares with
NAME.tcl           floorplan and fixed placements for OpenROAD
NAME.odb, .def     placed and routed database
NAME.gds           streamed layout with the cells' GDS merged
NAME.lef           LEF of CLASS BLOCK, written by OpenROAD's
                   ``write_abstract_lef``
=================  ============================================================

Ports
-----

============  =========  =====  ==========================================
Port          Direction  Width  Function
============  =========  =====  ==========================================
CLK           input      1      write clock
WE            input      1      write enable, sampled at the rising edge
WA            input      3      write address, sampled at the rising edge
RA            input      3      read address
D             input      8      write data, sampled at the rising edge
Q             output     8      read data
============  =========  =====  ==========================================

The block also has VDD and VSS pins on the Metal4 straps. ``exlatch/array/register_file.v`` is the behavioural model of the register file, and signoff's logic check holds the extracted arrays to it.

Rows
----

================  ===========================================================================  =========  =========
Part              Cells, left to right                                                         depth 2    depth 4
================  ===========================================================================  =========  =========
row head          sg13g2_dfrbpq_1, sg13g2_nor4_1, sg13g2_nor3_1, one sg13g2_inv_1 or the       24.00 um   24.00 um
                  sg13g2_tiehi, sg13g2_buf_4, fill to 50 sites
word              exl_tap_1, exl_wcgate_1, 2 x exl_wldrv_1, 8 x (exl_rdrv_1 mirrored, bit),    88.32 um   103.68 um
                  exl_tap_1
row               head and word                                                                112.32 um  127.68 um
================  ===========================================================================  =========  =========

In the kit-cell array every row has the same head, followed by a word of 115.20 um: sg13g2_lgcp_1 (the clock gate), sg13g2_buf_2 (the write word line), sg13g2_inv_2 (the read select) and eight pairs of sg13g2_dlhq_1 and sg13g2_ebufn_2. Its rows are 139.20 um long. The kit cells carry their own substrate and well ties, so the row has no tap.

The flip-flop of row n captures data column n, and the sg13g2_buf_4 at the end of the head drives the column, about 0.1 pF of wire and eight write gates. Driven by the flip-flop alone, the column of bit 7 of the depth-4 array rose in 366 ps (typical) and 574 ps (slow) in ``make array-guard`` on the arrays of the clean-clone ``.ci/run`` of commit b34338c, X followed it as slowly, and the guard delay of its bits grew with Y's slower edge (the guide Hardening study, section Guard delay in the register files). The NOR4 is the write decoder of the row's word and takes WE_N and the three write-address bits. The NOR3 is the read decoder and takes the three read-address bits. Each address input is taken true or inverted, so that it is low when it matches the word. The seven inverters (WE_N and both addresses inverted) sit one in each of rows 0 to 6, and row 7 holds the tie cell that holds the flip-flops' RESET_B high. Every head is filled to the widest, so that the bit columns line up in every row and no row is wider than a word row.

The write word-line driver takes GCLK from the word's clock gate and drives W and W_N of the word's eight bits. The read word-line driver takes the read select from the NOR3 and drives OE and OE_N of the word's eight read drivers. Each data column has two vertical nets, the captured data from its buffer to the eight bits and the read bit line, on which the eight read drivers meet and which is the port Q.

Each read driver sits to the left of its bit and is mirrored (MY in even rows, R180 in odd ones). Its A pin is at the left end of the cell as drawn, and the bit's Q_N at the left end of the bit, so the mirror puts the two side by side. Q_N is the bit's guarded node Y, whose guard delay grows with every femtofarad on it, and without the mirror the route to A crosses the whole read driver.

TE_B of sg13g2_ebufn_2 is active low, while the NOR3 gives an active-high read select. The kit-cell array therefore drives TE_B through sg13g2_inv_2. Through a buffer the selected word would be the one disabled, and the other seven would fight on every bit line (design review row A4).

Area
----

=================  ===================  ===================  ==================  ===================
Array              Core (rows)          Core area per bit    Ratio to kit cells  Block (LEF SIZE)
=================  ===================  ===================  ==================  ===================
exlatch_array_d2   112.32 x 30.24 um    53.071 um2           0.8069              121.92 x 45.36 um
exlatch_array_d4   127.68 x 30.24 um    60.329 um2           0.9172              137.28 x 45.36 um
exlatch_array_kit  139.20 x 30.24 um    65.772 um2           1                   148.80 x 45.36 um
=================  ===================  ===================  ==================  ===================

The core is the eight placed rows, row heads included, and its area per bit is the core area divided by the 64 bits. The block adds 4.8 um and two rows of margin on each side for the ports and straps. The ratio to the kit-cell array is the specification's figure, at most 1.0 at depth 2 and 1.1 at depth 4, with stretch goals of 0.7 and 0.8 that neither array meets. Beside these figures, the kit's latch sg13g2_dlhq_1 alone takes 30.845 um2, without any decoder, clock gate, driver or capture flip-flop.

The bench ``array_area`` (``python -m exlatch.array.area``) reads the ROW statements of the three routed DEF files and the height of CoreSite from the kit's LEF, and prints ``ratio_d2``, ``ratio_d4`` and each array's core area and area per bit. It fails on a missing or cut-short DEF, on a row it cannot read, and on a component that lies off the rows. signoff runs it as a bench of its spec check and gives it the netlist that it extracted from the three layouts, and the bench then also fails unless each DEF has exactly the ports of the extracted subcircuit of its name. The figures above are those of the clean-clone ``.ci/run`` of commit 243bf6c, in which the read driver is laid out by lclayout, 0.48 um narrower than drawn. ``tests/test_array_area.py`` holds the routed depth-2 core to the sum of the LEF widths of each planned row, within 0.5%.

Write timing
------------

WE, WA and D are all sampled at the rising edge of CLK. The clock gate of the addressed word latches its enable while CLK is low, and the word's bits are transparent while W is high, for the high phase that follows. If D went straight to the write gates, a new value launched by your rising-edge flip-flops just after the edge would be written instead of the one that was set up for it. Each data column therefore captures D in one rising-edge kit flip-flop, and the write gates see only the flip-flop outputs. The kit-cell array that the area figures are compared with is built the same way.

``tests/test_array_capture.py`` holds this rule in a gate-level simulation of the depth-2 netlist in Icarus, with the cells' Verilog models and their specify delays. D, WA and WE change 50 ps after a rising edge of CLK, and the written word must hold the data of that edge while the word at the new address keeps its own. A copy of the netlist in which the bits take D straight from the port fails the same bench. The bench also reads back every word of the kit-cell array, and a copy of that netlist whose read selects go through sg13g2_buf_2 reads x on every word.

Clock the register file with at least the setups and the CLK high phase of this table. At these figures every write of the bench below holds in ngspice on the extracted arrays at both corners.

.. include:: write_timing.rst

The setups are those of static timing (section Timing and energy) with 20 ps added, rounded up to 1 ps. The margin is there because in ngspice the extracted capture flip-flop lost a falling D at the setup that the kit's library gives at the typical corner. The high phase is the shortest one on a 10 ps grid at which every write of the bench held with each input at its setup, with 50 ps added, and never under 0.4 ns, below which W and W_N part by more than 10 ps because they have not settled before W falls (design review row 29). Keep the low phase of CLK long enough for the clock gate to pass its enable (design review row 33), as the 1.1 ns of the bench below is.

The write address goes through an inverter and a NOR4 whose output rises through four pMOS in series. At the slow corner that edge takes about 0.5 ns, so WA must settle well ahead of the rising edge of CLK. The later the enable reaches the clock gate, the later GCLK rises, and W then rises through the word-line driver into the row's eight bits and its wire, whose load differs from row to row. A high phase that is too short lets W fall again before it has reached the rail, and no bit of the word takes the new data. Static timing gives a much shorter high phase (section Timing and energy), because it counts only the transfer from the capture flip-flop into the bit, and it sees W rise faster than the extracted rows do, with the lighter wiring of OpenRCX.

``make array-writes`` (``python -m exlatch.array.writes``) holds the extracted arrays to the table in ngspice at both corners. CLK is high for the table's phase and low for 1.1 ns, each input ramps with the 50 ps slew of the static timing and crosses half the supply its setup before CLK does, and each Q carries 5 fF. Two runs side by side for each array and corner write every word once, four words each, and each word right after a cycle at its complement address, so that every write moves every address bit. The data flips between 0xff and 0x00 with each write. Each run writes two such pairs with a cycle of WE low between them, so that WE rises at its setup before each pair. Every word starts at the opposite of what it is written with. A word fails when one of its bits does not end within 10% of the swing at the written value, unless it is listed in ``signoff/pending``. Each run also reports when GCLK crosses half the supply after CLK and the 20-80% rise of W. On the extracted arrays of the clean-clone ``.ci/run`` of commit ba4339a, every write held at the table's figures. At the slow corner GCLK rose 129 to 153 ps after CLK, and W rose from 20% to 80% in 156 to 280 ps (depth 2) and 171 to 346 ps (depth 4), while the capture path of that run's static timing gives 0.12 ns for W of word 0.

``make write-timing RUN=...`` searches the table again on the arrays that ``make array-timing`` has timed, and rewrites it with RUN as the run it names. Each round tries two high phases of each array and corner side by side between the last one that lost a write and the last one that held, from 50 ps under the floor up to 0.8 ns. In the search that wrote the table, every write held from 0.35 ns, the lowest phase tried, at the typical corner, and at the slow corner from 0.45 ns (depth 2) and 0.53 ns (depth 4).

Read timing
-----------

Q follows RA through the NOR3 read decoder, the read word-line driver, the read driver and the bit line, with no clock. Each bit line carries seven disabled read drivers, its wire and the Q port, about 0.055 pF, and the cells' timing tables give the read driver's delay at that load. When RA changes, the new word's OE rises before the old word's falls, so for about 0.1 ns (typical) to 0.15 ns (slow) two read drivers drive each bit line on which the two words differ (design review row 32, from the review's own ngspice runs). Q still settles within the logic check's step.

The words that are not read also move Q a little. Each disabled read driver joins the bit line to one of its inner nodes, whose level follows the bit that it stores. In ngspice runs of ``python -m exlatch.array.read_edge`` on the extracted depth-2 array at the typical corner, changing the contents of the unread words moved the rising edges of Q by up to about 45 ps (design review row 35). The read-edge bench therefore keeps every unread word at 0, and static timing does not see this effect.

Timing and energy
-----------------

``make array-timing`` (``python -m exlatch.array.timing``) times the three routed arrays in OpenSTA at the typical and slow corners, with the kit's ``sg13g2_stdcell`` libraries and the project's own libraries of the same corner. The parasitics come from OpenROAD's OpenRCX (``extract_parasitics``) with the kit platform's ``rcx_patterns.rules`` of the OpenROAD flow, which holds one model, so the same SPEF serves both corners. OpenSTA takes the coupling capacitances as grounded. Clocks are propagated, every input has a 50 ps slew, each Q port carries 5 fF beyond its eight read drivers and its wire, and CLK runs at 4 ns with a 2 ns high phase. A run fails on an unlinked cell, a driver without parasitics, any error or warning from OpenSTA, or a report that it cannot read.

==================  ===========================================================================================
Figure              How it is found
==================  ===========================================================================================
read access         the latest Q over every RA bit and edge, through the decoder, the read word line and the
                    read driver
CLK to Q            a write that is read at once (RA equal to WA), the later of the path through the clock gate,
                    the write word line and the bit, and the path of the new data through the capture flip-flop
                    and the open bit
setup               of WE, WA and D to the rising edge of CLK, the period less the slack with zero input delay
capture high phase  the shortest high phase of CLK for which the transfer from a capture flip-flop into the bit
                    closes in time, from the flip-flop's clock-to-output delay, the bit's setup and the latency
                    of W falling, without the W pulse that the bit needs (section Write timing)
energy of a write   one cycle of 4 ns with WE high, word 0 written, RA held on word 7, half the data bits toggling
energy of a read    one RA change a cycle between words 0 and 1, which differ in half their bits, CLK and WE held low
==================  ===========================================================================================

Each energy is OpenSTA's internal and switching power over the period, plus the switching energy of the input nets, which OpenSTA leaves out. Leakage is not included. Every run checks the setup figure against arrival plus library setup less clock latency, moves the inputs by 0.1 ns to see each slack move by as much, and sweeps the high phase 20 ps on either side of the capture high phase.

======================================== ========= ========= ========= ========= ========= =========
Array                                    depth 2             depth 4             kit cells
---------------------------------------- ------------------- ------------------- -------------------
Corner                                   typical   slow      typical   slow      typical   slow
======================================== ========= ========= ========= ========= ========= =========
Core area per bit (um2)                  53.071    53.071    60.329    60.329    65.772    65.772
Ratio to the kit-cell array              0.8069    0.8069    0.9172    0.9172    1         1
Read access, RA to Q (ns)                0.649     1.015     0.654     1.025     0.802     1.276
CLK to Q, written and read at once (ns)  0.634     0.995     0.632     0.992     0.703     1.074
Setup of WE (ns)                         0.602     0.923     0.600     0.922     0.407     0.634
Setup of WA (ns)                         0.553     0.851     0.555     0.853     0.360     0.562
Setup of D (ns)                          0.116     0.195     0.116     0.195     0.117     0.196
CLK high phase of the capture (ns)       0.240     0.378     0.243     0.383     0.231     0.370
Energy of a write (pJ)                   1.314     1.058     1.355     1.090     1.655     1.331
Energy of a read (pJ)                    0.387     0.311     0.395     0.317     0.524     0.412
======================================== ========= ========= ========= ========= ========= =========

The three arrays side by side. The area figures are those of the bench ``array_area`` on the routed arrays of the clean-clone ``.ci/run`` of commit c4c7b26, and the rest come from ``make array-timing`` in that run with the libraries in ``views/lib``.

The kit-cell column is timed with the kit's own ``sg13g2_stdcell`` libraries, and the exlatch columns with the project's libraries, which are characterised from the extracted cells, so the columns do not compare like for like. The energies are static-timing estimates, and the ngspice runs of the extracted arrays below do not bear them out: there a write takes 32% to 37% less than its row's figure in each array, and a read 10% to 15% less in the exlatch arrays and a third less in the kit-cell array. In the same runs the read access of the exlatch arrays comes within 4% of static timing, while static timing gives the kit-cell array's 17% longer than ngspice does. Static timing puts the exlatch arrays 0.15 ns (typical) to 0.26 ns (slow) ahead of the kit-cell array in a read, and 23% to 26% below it in the energy of a read; ngspice puts them 19 to 53 ps ahead, and between 3% below and 4% above it in the energy of a read.

These ngspice runs are not part of ``make test``, and no bench repeats them. They ran the deck of the read-access comparison below (``exlatch.array.read_edge``) with the times of its writes, its address change and its RA edge doubled, so that WA is set up 1 ns before each write at the slow corner too, and run to 2.4 ns after the edge, on the extracted arrays of the clean-clone ``.ci/run`` of commit 4d2d755 (the same arrays as commit c4c7b26) and on the kit-cell array as ``signoff extract`` writes it, at both corners, with the 50 ps input slew and 5 fF on each Q of the static timing. For read access each RA bit rose and fell between two words that hold 0x5a and 0xa5, and the figure is the latest 50% crossing of any Q over the six edges. For energy, RA[0] rose from word 0 to word 1, which hold 0x5a and 0x3c and differ in half their bits. The write is that of word 1, from 0.05 ns before CLK rises to 0.05 ns before RA moves, from the array's supply with the energy of the CLK source added; its window also holds WE falling, which the table's write case does not have. The read runs from there to 2.4 ns after RA moves, from the array's supply alone. The exlatch bits start with X held low, and the kit-cell latches from the operating point.

======================================== ========= ========= ========= ========= ========= =========
Array                                    depth 2             depth 4             kit cells
---------------------------------------- ------------------- ------------------- -------------------
Corner                                   typical   slow      typical   slow      typical   slow
======================================== ========= ========= ========= ========= ========= =========
Read access, RA to Q (ns)                0.652     1.041     0.668     1.068     0.688     1.094
Energy of a write (pJ)                   0.826     0.671     0.862     0.701     1.120     0.902
Energy of a read (pJ)                    0.331     0.268     0.353     0.286     0.341     0.275
======================================== ========= ========= ========= ========= ========= =========

The three extracted arrays in ngspice, in the runs just described.

In static timing, WE and WA need about 0.2 to 0.3 ns more setup in the exlatch arrays, because the project's clock gate needs its enable longer before the edge than sg13g2_lgcp_1 does, the more so behind the slow rising edge of the NOR4, and the capture high phase is 1.02 to 1.05 times the kit-cell array's. The write energy of the exlatch arrays is low by the internal power of inputs whose output stays put (the CLK of an idle clock gate, W, W_N and D of a bit that keeps its value), which the project's libraries do not yet hold and the kit's do. In the kit-cell array this comes to about 0.3 pJ a write (design review row 34, listed in ``signoff/pending``).

The read access of static timing is compared with an ngspice run of the extracted depth-2 array at the typical corner. ``make array-skew`` runs ``python -m exlatch.array.read_edge exlatch_array_d2`` beside the skew bench (about 80 s of one core), and ``tests/test_array_read_edge.py`` holds each Q edge of that run to the static timing of the same edge within 10%, and checks which of the rising and falling Q edges is later. Word 0 holds 0x5a and word 1 holds 0xa5, and RA[0] rises with the same 50 ps slew and 5 fF on each Q. In the clean-clone ``.ci/run`` of commit c4c7b26, ngspice gave 565 to 635 ps on the eight Q edges and static timing came within 4.1% of each (586 to 649 ps). Static timing puts the rising Q edges 51.2 ps after the falling ones, and ngspice 65.6 ps after, within the 30 ps that the test allows (design review row 39). OpenRCX gives the routed nets less capacitance than signoff's extraction (17.5 against 26.9 fF on W of word 0). The latter also takes in wiring inside the cells, which the libraries' pin capacitances already hold, and how much of the difference that explains was not worked out. Read the figures of static timing as a few percent optimistic.

Checks
------

signoff judges each of the three arrays as a block (``row = false``): the kit's DRC on the routed GDS, LVS of the extracted layout against ``NAME.spice`` at transistor level, the block LEF against the layout, and the logic of the extracted array in ngspice at the typical and slow corners against ``register_file.v``. The logic check runs the 20 vectors that ``exlatch.array.register_file.logic_vectors`` writes, which ``tests/test_register_file.py`` holds equal to the configuration. Every word is written with its own pattern and read at once, while the word written before it is read in the low phase. A write with WE low must change nothing, and WE, WA and D raised while CLK is still high must not write either. Each vector lasts 2 ns, because with 1.5 ns a word written and read in the same vector was still short of its rail at the slow corner 1.35 ns after CLK rose, where the check judges it. The kit-cell array has the same vectors and step. In the clean-clone ``.ci/run`` of commit 243bf6c, the logic check passed all 77 items in 490 s, with the six array runs side by side, and the whole signoff stage took 570 s of its 900 s budget. A vector more needs its time found within that budget.

The decoders are checked on the netlist (each address enables one write and one read decoder, and WE low enables none), and LVS ties the layout to that netlist. After the first pass the vectors read only words 2, 4 and 7 again, because each vector costs about 25 s of each run of the logic check (490 s for 20 vectors in the run of commit 243bf6c). A write that also lands in a second word is therefore seen by the logic check for only 8 of the 56 pairs of words.

Word-line skew
--------------

W and W_N open and close each bit's write gate together. While one of them has switched and the other has not, only one device of the gate conducts, which costs write margin. ``make array-skew`` extracts both arrays and writes word 0 and word 7 of each in ngspice at both corners, driven from their own clock gates, and reads the 50% crossings of W and W_N as each write opens and closes (``exlatch/array/skew.py``). Past 10 ps, the limit of the driver's own tables in ``tests/test_drivers.py``, an edge fails unless it is listed in ``signoff/pending``, and a listed edge that comes within the limit fails too.

The skew in a routed row follows the balance of its W and W_N loads more than the driver. The bits load W with more gate than W_N, and in the extraction of these arrays the router gives the two nets of one row between 19 and 34 fF of wire each, up to 12 fF apart. In the clean-clone ``.ci/run`` of commit 243bf6c, W_N led W by 12.1 to 31.6 ps on seven of the eight edges of the depth-2 array (6.5 ps on the eighth), and by 13.1 to 23.4 ps at word 0 of the depth-4 array, whose word 7 stayed within 7.8 ps. The edges past 10 ps are listed in ``signoff/pending``. Design review row 24 gives the sizing trials and the fixes that are left.

The routed depth-2 array
------------------------

.. image:: array_d2.png
   :alt: The routed depth-2 register file

The row heads are at the left, the bit columns to the right of the clock gates and drivers, and the Metal4 straps cross the rows every 14.4 um. The picture was made by ``python -m exlatch.array.picture build/block/exlatch_array_d2/exlatch_array_d2.gds doc/array_d2.png --width 1200 --height 520`` from the GDS that the clean-clone ``.ci/run`` of commit 243bf6c built. In that run the four place-and-route runs took 89 s side by side, and detailed routing left no violation in any array.
