Cells
=====

Every cell is 3.78 um high on the kit's CoreSite (0.48 um by 3.78 um), so it abuts sg13g2_stdcell cells and shares their rails. VDD runs along the top edge and VSS along the bottom edge, 0.44 um wide on Metal1. The substrate and well ties sit under the rails, as in the kit's cells, so no cell needs a tap cell. Signal pins are on Metal1. Metal2 is used inside a cell only where Metal1 cannot close a net, and the LEF covers it with an obstruction.

Sizes
-----

The areas below are taken from the cell boundary, as signoff's lvs check reported them in the clean-clone ``.ci/run`` of commit af15d0c. The last column names the kit cell that you would otherwise pick, with its area.

================  ==============  ===========  ==========  ============  ==========================
Cell              Size (um)       Area (um2)   Devices     Layout path   Kit cell beside it (um2)
================  ==============  ===========  ==========  ============  ==========================
exl_celem2_1      4.32 x 3.78     16.33        12          draw          none
exl_gglatch_d2_1  5.28 x 3.78     19.96        14          draw          sg13g2_dlhq_1 (30.84)
exl_gglatch_d4_1  7.20 x 3.78     27.22        18          draw          sg13g2_dlhq_1 (30.84)
exl_wcgate_1      5.76 x 3.78     21.77        16          draw          sg13g2_lgcp_1 (27.22)
exl_wldrv_1       5.76 x 3.78     21.77        14          draw          sg13g2_buf_2 (9.07)
exl_rdrv_1        3.36 x 3.78     12.70        8           lclayout      sg13g2_einvn_2 (16.33)
exl_tap_1         0.96 x 3.78     3.63         0           draw          none
exl_fill_1        0.48 x 3.78     1.81         0           draw          sg13g2_fill_1 (1.81)
exl_fill_2        0.96 x 3.78     3.63         0           draw          sg13g2_fill_2 (3.63)
exl_fill_4        1.92 x 3.78     7.26         0           draw          sg13g2_fill_4 (7.26)
================  ==============  ===========  ==========  ============  ==========================

The specification allows 24.0 um2 for the depth-2 bit and 28.0 um2 for the depth-4 bit. Beside them, sg13g2_dlhq_1 measures 8.16 um by 3.78 um (30.845 um2), so the depth-2 bit takes 0.65 and the depth-4 bit 0.88 of its area. Note that the depth-4 bit has 0.78 um2 in hand, which is less than one more gate column, so a change of its schematic that needs another column will break the area row.

Tap and fill cells
------------------

The tap and fill cells have only their rails and the rails' ties, as every cell does, and no transistor. The fills are one, two and four sites wide, for gaps in a row, and their LEF class is CORE SPACER. The tap, of class CORE WELLTAP, adds a tie column in the middle of two sites that runs from the substrate tie under VSS up to 0.37 um below the well, and from 0.31 um inside the well up to the well tie under VDD, each strapped to its rail on Metal1. A row of bits can therefore carry more tie area at its ends than the rails alone give. The substrate column's pSD stops 0.31 um below the pMOS implant of a neighbour (pSD.b) and keeps 0.30 um from a neighbour's nMOS diffusion (pSD.d), which a one-site tap cannot, so the tap is two sites wide.

sg13g2_fill_1 and its kind, which a user would otherwise pick, carry a GatPoly shape and no tie column, so none of these cells equals a kit cell in Activ, GatPoly and Metal1. signoff's original check leaves out cells with no device, so ``tests/test_draw.py`` compares each of them in those three layers with every kit cell of its width. The Liberty libraries give the tap and fills their area, with dont_touch and dont_use, and the fills is_filler_cell. Their Verilog models are empty modules, and signoff's logic check notes that they have no output to simulate.

Clock gate and drivers
----------------------

Each word of an array has one clock gate, two word-line drivers and one read driver per bit. The loads that the drivers are sized for are given in the table, and the timing section gives their delays.

==============  =================================================================  ==========================================
Cell            Design                                                             Sized for
==============  =================================================================  ==========================================
exl_wcgate_1    latch-based clock gate of 16 devices, drive of sg13g2_inv_1        the A input of one word-line driver
exl_wldrv_1     three stages to each output, each output stage of two fingers      0.035 pF on each of W and W_N
exl_rdrv_1      three-state inverter, two fingers of each of its four devices      0.040 pF on Z
==============  =================================================================  ==========================================

In the clock gate, EN passes a transmission gate into the storage node while CLK is low, and a clocked inverter holds that node while CLK is high. A NAND gate of CLK and the stored enable drives GCLK through an inverter. GCLK can therefore rise only with CLK, and an EN that moves while CLK is high changes nothing until CLK has fallen. The Liberty marks the cell as an integrated clock gate (``latch_posedge``), and EN has its setup and hold against the rising edge of CLK.

The word-line driver takes A into one input inverter, whose output feeds both paths. W is reached through an always-on transmission gate (its nMOS gate on VDD and its pMOS gate on VSS) and a two-finger output stage, and W_N through a second inverter and its own two-finger output stage, so that both outputs are three stages from A and switch together. An earlier driver took W_N's transmission gate straight from A. Its libraries put W and W_N within 1 ps, but in the routed array, where the clock gate drives A instead of an ideal ramp, W_N came 18 ps after W at the typical corner and 32 ps at the slow corner (design review row 24). The transmission gate is 0.54/1.00 um, chosen in schematic trials that ran each width from the ideal ramp and from the extracted clock gate. The libraries put the two 50% crossings within 4.4 ps of each other at 0.035 pF at both corners, and within 5.5 ps at 0.045 pF, above the 0.043 pF that OE and OE_N of one word of the 8x8 array carry (the timing tables below). ``tests/test_drivers.py`` fails past 10 ps at either load. The load is that of the W and W_N pins of eight bits (1.9 fF each in the Liberty) and about 20 fF of wire along one word row. In the routed arrays the wire is 24 to 41 fF on each line, and doc/array.rst gives the skew that the routed rows then show. A single-output kit buffer cannot give both polarities without a skew of one stage.

The read driver's data devices sit next to Z and its enable devices next to the rails, as in sg13g2_einvn_2, with two fingers of 0.74 um nMOS and 1.12 um pMOS. OE and OE_N must be driven as a complementary pair, as the read word-line driver does. The load is the off-state Z of eight read drivers on one bit line (about 6 fF each) and its wire. While the driver is off, the input pair whose gate is on joins its inner node to Z, so the Z capacitance in the Liberty, which is measured with the driver off, is about twice the capacitance of Z's own junctions and wiring.

Layout paths
------------

Every cell with transistors is laid out twice, by lclayout 0.0.18 with the project's SG13G2 technology file (``exlatch/tech/sg13g2_lclayout.py``) and by klayout.db (``exlatch/layout/draw.py``), and the build keeps one of the two by a fixed rule. lclayout's layout is kept unless its router does not finish within the cell's iteration count, the pin check of ``exlatch lef`` refuses one of its signal pins, or it is wider than the drawn layout. At equal width the lclayout layout is kept. The tap and fill cells have no transistor and are drawn. ``exlatch layout`` prints for every cell the path that it kept, its time, the iterations that lclayout took and the reason, as it finishes. ``--path lclayout`` or ``--path draw`` builds each named cell on one path without the rule, and ``--iterations`` overrides the counts. The drawn path places the gates on a 0.52 um pitch, 0.54 um in the word-line driver (design review row 25), with the kit's rules, and keeps the same landing free on every signal pin.

A block router reaches a Metal1 pin through a Via1, and OpenROAD stacks a Via2 on it and meets M2.d with a 0.20 um Metal2 strip that runs 0.57 um up or down from the via. lclayout's own router runs a cell's inner Metal2 over most signal pins (design review row 10), so the driver adds pin landings to it. Each signal pin joins its Metal1 through landing nodes, one for each way the strip may run, which conflict with every Metal2 and Via1 node close enough to crowd the via's Metal2 pad or its strip by less than 0.21 um (M2.b), and with other nets' Metal1 near the via's Metal1 pad. lclayout weighs a conflict only between two nets. A pin that its own Metal2 crowds is therefore moved to a clear Metal1 node of its own route, and where no node is clear the cell is routed again with every landing fixed and the Metal2 and Via1 nodes around it taken out. Via1 nodes of two nets keep 0.5 um apart, because lclayout gives via layers no spacing of their own. The post-processing then draws a 0.29 um by 0.21 um Metal1 pad at each landing, along or across, whichever keeps 0.18 um from other Metal1, and keeps the minimum-area growth of Metal2 out of each landing's zone. The pin check asks for the same room, so a cell whose landing would leave the router no clean exit stops at the layout stage (design review row 37).

===================  =========  ==========  ==========  =========  ===============================================
Cell                 Path       lclayout    drawn       Count      Reason
===================  =========  ==========  ==========  =========  ===============================================
exl_celem2_1         draw       4.32 um     4.32 um     60         lclayout's routing did not finish in 60 iterations
exl_gglatch_d2_1     draw       5.28 um     5.28 um     10         lclayout's routing did not finish in 10 iterations
exl_gglatch_d4_1     draw       7.20 um     7.20 um     10         lclayout's routing did not finish in 10 iterations
exl_wcgate_1         draw       5.76 um     5.76 um     10         lclayout's routing did not finish in 10 iterations
exl_wldrv_1          draw       4.80 um     5.76 um     60         lclayout's routing did not finish in 60 iterations
exl_rdrv_1           lclayout   3.36 um     3.84 um     60         routed in 19 iterations, narrower by 0.48 um
===================  =========  ==========  ==========  =========  ===============================================

The paths are those of the clean-clone ``.ci/run`` of commit 243bf6c, in which the layout stage took 63 s on 8 cores, inside its budget of 4 minutes. The lclayout width of a cell that did not route is that of its placement, one gate pitch of 0.52 um for each column and one more, brought to the next site. The counts keep the layout stage and the fault build of the depth-4 bit short, and ``exlatch/layout/__init__.py`` holds them with the same table. With 200 iterations (``exlatch layout --path lclayout --iterations 200`` on the working copy that became commit 243bf6c), the C-element routed in 198 iterations at the drawn width, while neither bit, the clock gate nor the word-line driver routed. Only the word-line driver would gain, by 0.96 um, from an lclayout layout, and two of them sit in every word row.

The device order is computed from each device's role at every build on both paths. In the bit, the drains on Q_N (the node called Y in the study) sit at the left end and the drains on YD at the right end.

Pins
----

==================  ===========  =========  =========================================
Cell                Pin          Direction  Function
==================  ===========  =========  =========================================
exl_celem2_1        A, B         input      C-element inputs
exl_celem2_1        Y            output     falls when A and B are high, rises when both are low, holds otherwise
exl_gglatch_d*_1    D            input      write data
exl_gglatch_d*_1    W            input      write word line, active high
exl_gglatch_d*_1    W_N          input      complement of W
exl_gglatch_d*_1    Q_N          output     complement of the stored data
exl_wcgate_1        CLK          input      clock
exl_wcgate_1        EN           input      enable, latched while CLK is low
exl_wcgate_1        GCLK         output     CLK and the latched enable
exl_wldrv_1         A            input      word select
exl_wldrv_1         W            output     follows A
exl_wldrv_1         W_N          output     complement of A, switching with W
exl_rdrv_1          A            input      data, from the bit's Q_N
exl_rdrv_1          OE, OE_N     input      output enable, active high, and its complement
exl_rdrv_1          Z            output     complement of A while enabled, floating otherwise
every cell          VDD, VSS     supply     rails
==================  ===========  =========  =========================================

The C-element holds Y through a conditional keeper. An inverter drives YB from Y, and each keeper stack passes through a device on A and one on B in parallel, so it is cut off exactly when both inputs drive Y the other way. The keeper therefore never fights the main stacks, and its 0.30 um devices set only how fast Y recovers after a disturbance.

W and W_N must be driven as a complementary pair. While W is high the bit follows D. While W is low the clocked C-element holds the stored value, and the on-state clock device sits between the two off-state devices of each stack.

Timing
------

The bits are latches, transparent while W is high, and they store on the falling edge of W. Q_N is the complement of the stored value. Q_N is also the storage node, which the C-element reads when W falls, so its load is part of the capture. Q_N may therefore drive at most 0.01 pF (one read driver and its wire), and setup, hold and pulse width hold at any load up to that figure. The C-element has its own state table. The clock gate is an integrated clock gate, whose EN is checked against the rising edge of CLK. The read driver's Z floats while OE is low, and its enable and disable arcs run from OE. ``doc/characterisation.rst`` describes how every figure is measured. The Liberty libraries for both corners are committed in ``views/lib``, and the Verilog models in ``views/verilog`` take their path delays, setup, hold and pulse width from the typical library.

The tables below were written by ``make datasheet`` from the libraries in ``views/lib``, which signoff's rebuilt check compares with the libraries of every build. Delays are read at 0.0966 ns input slew and 0.0234 pF load, and those of the two drivers at the load that each is sized for, between the table points, as a timer reads them. A bit's delays at 0.0234 pF lie beyond the 0.01 pF that Q_N may drive and are given to set it beside the kit latch. The read driver's A to Z delay is also given at 0.055 pF, the bit line of the 8x8 array, which carries seven disabled read drivers, about 30 um of Metal2 and the Q port. Setup, hold and pulse width are read at 0.0186 ns on both pins, and setup and hold give the larger of a rising and a falling D. The same figures of sg13g2_dlhq_1 come from the kit's Liberty of the same corner, where GATE takes the place of W and Q that of Q_N, so its D to output delay does not invert. The kit latch has no W_N pin. The clock gate stands beside sg13g2_lgcp_1, whose GATE takes the place of EN. The word-line driver stands beside sg13g2_buf_2, which has one output. The read driver stands beside sg13g2_ebufn_2, which does not invert and whose TE_B is active low. The kit's inverting sg13g2_einvn_2 would be the closer cell, but its library states only the rising output of its enable and disable arcs.

.. include:: timing.rst

The bits switch Q_N in 53% to 67% of the kit latch's delay at both corners. D reaches Q_N through the write transmission gate and one inverter, where the kit latch's schematic passes an input inverter, a clocked inverter and two more inverters. The price is the load on D. While W is high, D of a bit drives the storage node through the transmission gate and loads its driver with about 10 fF, four times the kit latch's buffered input. While W is low it draws 1.8 fF. In an array only one word is written at a time, so a column's data line sees one transparent bit and the others at their low figure.

The bits need two thirds of the kit latch's setup and nearly its least pulse on the enable, both stated for 0.01 pF on Q_N. With less load on Q_N a bit captures sooner than these figures say (doc/characterisation.rst).

The clock gate switches GCLK in about 90% of sg13g2_lgcp_1's delay and needs half its setup, with the same hold, in 80% of its area. Its EN and CLK load their drivers more, because they drive the latch's transmission gate and the NAND directly where the kit cell buffers them.

The word-line driver puts W and W_N within 4.4 ps of each other at 0.035 pF at both corners. Each output is about 40 ps slower than sg13g2_buf_2 at the same load, because it has three stages to the buffer's two. It takes 2.4 times the buffer's area, because it has two outputs and the transmission gate and each of its four output devices need columns of their own. A loads its driver with 2.9 fF, the input inverter alone. The driver is drawn at the 0.54 um gate pitch, since at 0.52 um its A pad lay between Metal2 of its own where the block router could not leave it cleanly (design review row 25).

The read driver drives the bit line faster than sg13g2_ebufn_2 at 0.040 pF and at the array's 0.055 pF, with about the same off-state Z capacitance, in 70% of its area. Its disable figures are small, because OE and OE_N reach the output stack directly where the kit cell passes TE_B through an inverter first. Because OE_N is a pin of its own, you must drive OE and OE_N as a complementary pair, as the read word-line driver does.
