8x8 register file
=================

The register file is not built yet. This page gives the rules that it will be built to.

Each word is one row of 3.78 um: a write-enable clock gate, a write word-line driver, a read word-line driver, and eight bits, each followed by its three-state read driver, with a tap cell at each end. The address decoders are built from sg13g2_stdcell gates in a column of their own.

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

Write timing
------------

WE, WA and D are all sampled at the rising edge of CLK. The clock gate of the addressed word latches its enable while CLK is low, and the word's bits are transparent for the whole high phase that follows. If D went straight to the write gates, a new value launched by the user's rising-edge flip-flops just after the edge would be written instead of the one that was set up for it. Each data column therefore captures D in one rising-edge kit flip-flop, and the write gates see only the flip-flop outputs. The kit-cell array that the area figures are compared with is built the same way.
