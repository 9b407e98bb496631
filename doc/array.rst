8x8 register file
=================

The register file stores eight words of eight bits in guard-gate latches. Each word is one row of 3.78 um. A row head of kit cells at the left end holds the shared logic, and the word itself follows: a tap, the write-enable clock gate, the write word-line driver, the read word-line driver, eight bits each followed by its three-state read driver, and a tap at the right end. Writing is synchronous to the rising edge of CLK, and reading is asynchronous. Two arrays are released, ``exlatch_array_d2`` with the depth-2 bit and ``exlatch_array_d4`` with the depth-4 bit.

Generating an array
-------------------

``make`` builds both arrays after the cells, beside the sampler block (doc/block.rst). To build one on its own from cells that are already built, you run:

.. code-block:: sh

   exlatch block array --depth 2

``--depth`` takes 2 or 4. ``--words`` and ``--bits`` give other sizes. The word count must be a power of two from 2 to 8, because each row head decodes the address with one NOR gate of at most four inputs, and a word needs at least one bit. Any other value is refused with one line that names it, and nothing is written. Only the 8x8 arrays are released and signed off. A size other than 8x8 is named with its size (``exlatch_array_d2_4x16``).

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

================  ==========================================================================  ========  ========
Part              Cells, left to right                                                        depth 2   depth 4
================  ==========================================================================  ========  ========
row head          sg13g2_dfrbpq_1, sg13g2_nor4_1, sg13g2_nor3_1, one sg13g2_inv_1 or the      20.16 um  20.16 um
                  sg13g2_tiehi, fill to 42 sites
word              exl_tap_1, exl_wcgate_1, 2 x exl_wldrv_1, 8 x (bit, exl_rdrv_1), exl_tap_1  92.16 um  107.52 um
row               head and word                                                               112.32 um 127.68 um
================  ==========================================================================  ========  ========

The flip-flop of row n captures data column n. The NOR4 is the write decoder of the row's word and takes WE_N and the three write-address bits. The NOR3 is the read decoder and takes the three read-address bits. Each address input is taken true or inverted, so that it is low when it matches the word. The seven inverters (WE_N and both addresses inverted) sit one in each of rows 0 to 6, and row 7 holds the tie cell that holds the flip-flops' RESET_B high. Every head is filled to the widest, so that the bit columns line up in every row and no row is wider than a word row.

The write word-line driver takes GCLK from the word's clock gate and drives W and W_N of the word's eight bits. The read word-line driver takes the read select from the NOR3 and drives OE and OE_N of the word's eight read drivers. Each data column has two vertical nets, the captured data from its flip-flop to the eight bits and the read bit line, on which the eight read drivers meet and which is the port Q.

Area
----

=================  ===================  ===================  ==================
Array              Core (rows)          Core area per bit    Block (LEF SIZE)
=================  ===================  ===================  ==================
exlatch_array_d2   112.32 x 30.24 um    53.07 um2            121.92 x 45.36 um
exlatch_array_d4   127.68 x 30.24 um    60.33 um2            137.28 x 45.36 um
=================  ===================  ===================  ==================

The core is the eight placed rows, row heads included, and its area per bit is the core area divided by the 64 bits. The block adds 4.8 um and two rows of margin on each side for the ports and straps. Beside these figures, the kit's latch sg13g2_dlhq_1 alone takes 30.845 um2, without any decoder, clock gate, driver or capture flip-flop. The ratio to the same array built from kit cells is the specification's figure and comes with the kit-cell array. The sizes are those of the arrays that the clean-clone ``.ci/run`` of commit 480965e placed and routed.

Write timing
------------

WE, WA and D are all sampled at the rising edge of CLK. The clock gate of the addressed word latches its enable while CLK is low, and the word's bits are transparent while W is high, for the high phase that follows. If D went straight to the write gates, a new value launched by your rising-edge flip-flops just after the edge would be written instead of the one that was set up for it. Each data column therefore captures D in one rising-edge kit flip-flop, and the write gates see only the flip-flop outputs. The kit-cell array that the area figures are compared with is built the same way.

``tests/test_array_capture.py`` holds this rule in a gate-level simulation of the depth-2 netlist in Icarus, with the cells' Verilog models and their specify delays. D, WA and WE change 50 ps after a rising edge of CLK, and the written word must hold the data of that edge while the word at the new address keeps its own. A copy of the netlist in which the bits take D straight from the port fails the same bench.

The write address goes through an inverter and a NOR4 whose output rises through four pMOS in series. At the slow corner that edge takes about 0.5 ns, so WA must settle well ahead of the rising edge of CLK. In a run of the skew bench below on the working copy before commit 480965e, WA changed 0.5 ns before CLK rose, and at the slow corner word 7 was not written. The bench now changes WA 0.9 ns before the edge. The setup and hold of WE, WA and D, the least high phase of CLK (the flip-flop's clock-to-output delay plus the bit's setup) and the read access time at both corners come with the array's static timing, which is not built yet. Keep the low phase of CLK long enough for the clock gate to pass its enable (design review row 33), and the high phase well above 0.4 ns at the slow corner, where W and W_N part by more than 10 ps when they have not settled before W falls (row 29).

Read timing
-----------

Q follows RA through the NOR3 read decoder, the read word-line driver, the read driver and the bit line, with no clock. Each bit line carries seven disabled read drivers, its wire and the Q port, about 0.055 pF, and doc/timing.rst gives the read driver's delay at that load. When RA changes, the new word's OE rises before the old word's falls, so for about 0.1 ns (typical) to 0.15 ns (slow) two read drivers drive each bit line on which the two words differ (design review row 32, from the review's own ngspice runs). Q still settles within the logic check's step.

Checks
------

signoff judges each array as a block (``row = false``): the kit's DRC on the routed GDS, LVS of the extracted layout against ``NAME.spice`` at transistor level, the block LEF against the layout, and the logic of the extracted array in ngspice at the typical and slow corners against ``register_file.v``. The logic check runs the 20 vectors that ``exlatch.array.register_file.logic_vectors`` writes, which ``tests/test_register_file.py`` holds equal to the configuration. Every word is written with its own pattern and read at once, while the word written before it is read in the low phase. A write with WE low must change nothing, and WE, WA and D raised while CLK is still high must not write either. Each vector lasts 2 ns. With 1.5 ns, in a signoff run on the working copy before commit 480965e, a word written and read in the same vector was still short of its rail at the slow corner 1.35 ns after CLK rose, where the check judges it. In the clean-clone ``.ci/run`` of commit 480965e, the logic check passed all 61 items and took 703 s, with the four array runs side by side, and the whole signoff stage took 806 s. Two later clean-clone runs took 896 s and 952 s for the stage, whose budget is 900 s, so a vector more needs time found elsewhere first.

The decoders are checked on the netlist (each address enables one write and one read decoder, and WE low enables none), and LVS ties the layout to that netlist. After the first pass the vectors read only words 2, 4 and 7 again, because each vector costs about 35 s of ngspice time in each of the four runs (703 s for 20 vectors in that run). A write that also lands in a second word is therefore seen by the logic check for only 8 of the 56 pairs of words.

Word-line skew
--------------

W and W_N open and close each bit's write gate together. While one of them has switched and the other has not, only one device of the gate conducts, which costs write margin. ``make array-skew`` extracts both arrays and writes word 0 and word 7 of each in ngspice at both corners, driven from their own clock gates, and reads the 50% crossings of W and W_N as each write opens and closes (``exlatch/array/skew.py``). Past 10 ps, the limit of the driver's own tables in ``tests/test_drivers.py``, an edge fails unless it is listed in ``signoff/pending``, and a listed edge that comes within the limit fails too.

The skew in a routed row follows the balance of its W and W_N loads more than the driver. The bits load W with more gate than W_N, and in the extraction of these arrays the router gives the two nets of one row between 24 and 41 fF of wire each, up to 9 fF apart. In the clean-clone ``.ci/run`` of commit 480965e, the word rows of the depth-2 array kept W and W_N within 2.4 ps at word 0 and parted by up to 16.8 ps at word 7, and those of the depth-4 array by 12 to 27 ps, W_N leading. The edges past 10 ps are listed in ``signoff/pending``. Design review row 24 gives the sizing trials and the fixes that are left.

The routed depth-2 array
------------------------

.. image:: array_d2.png
   :alt: The routed depth-2 register file

The row heads are at the left, the bit columns to the right of the clock gates and drivers, and the Metal4 straps cross the rows every 14.4 um. The picture was made by ``python -m exlatch.array.picture build/block/exlatch_array_d2/exlatch_array_d2.gds doc/array_d2.png --width 1200 --height 520`` from the GDS that the clean-clone ``.ci/run`` of commit 480965e built. In that run the three place-and-route runs took 77 s side by side, and detailed routing left no violation in either array.
