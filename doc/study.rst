Hardening study
===============

The bit filters a single-event transient because its clocked C-element sees the output Y (the port Q_N) directly and through a chain of inverters as YD. A pulse on Y that is shorter than the delay from Y to YD finds the two C-element inputs in disagreement, so the C-element holds X and the bit keeps its value. That delay is the guard delay, and the specification holds it at both depths and both corners.

Guard delay
-----------

The guard-delay bench simulates the extracted bit in ngspice during a write. W is high and W_N low, and D rises at 1 ns and falls at 3 ns with 20 ps edges, so Y falls and then rises. The bench measures the delay from Y to YD at 50% of VDD for each edge of YD, with the chain loaded by the C-element as drawn. The bit runs alone: nothing is connected to Q_N, and D comes from an ideal source. Any use loads Q_N, and a load there or a slower write edge lengthens the guard delay. In ngspice runs of this bench on the extracted bits of the clean-clone ``.ci/run`` of commit 4d2d755, with one exl_rdrv_1 held off on Q_N, each edge grew by 3.5 to 5.4 ps at the typical corner and by 6.4 to 9.0 ps at the slow corner, to 66.4 ps (depth 2) and 129.1 ps (depth 4) on the slower edge at the typical corner. The same load lowers Y's critical charge at depth 4 (section Critical charge). The section Guard delay in the register files gives the delay inside the register files. The bench prints four figures:

============  ======================================================
Figure        Meaning
============  ======================================================
rise_ps       Y rising to YD rising
fall_ps       Y falling to YD falling
fast_edge_ps  the smaller of the two, held to the least delay
slow_edge_ps  the larger of the two, held to the greatest delay
============  ======================================================

YD must follow Y with the same polarity. Before each edge and at the end of the run, YD must lie within 10% of the supply from Y's logic level. Where it does not, as with an odd number of chain stages, the bench prints 0 for both edges, so the specification's rows fail with a figure. signoff runs the bench as the benches guard_d2 and guard_d4 on its own extraction at each corner, through ``exlatch study guard --cell CELL``. The same command without signoff measures the netlists in ``build/extracted`` at every corner. YD is labelled on Metal1 in the layout, so a bench can still reach it where a fault changes the layout.

Each chain inverter has a 0.50 um nMOS and a 0.75 um pMOS. The first sizing, 0.30 um and 0.45 um, gave 77 ps and 157 ps at the typical corner, above the 75 ps and 140 ps that the specification allows. Schematic runs without the layout's parasitics gave only 60 ps and 113 ps, so the drain and wiring capacitance of the chain nets set most of the delay, and wider devices drive it faster. Runs of the extracted bits with 0.42/0.63, 0.50/0.75, 0.60/0.90 and 0.74/1.12 um chain inverters placed the depth-4 delay at 134, 124, 117 and 112 ps, and the depth-2 delay at 65, 62, 59 and 59 ps. 0.50/0.75 um puts the depth-4 bit in the middle of its window and keeps the depth-2 bit clear of its lower bound. The wider devices fit the row, so neither bit grew.

The figures below come from signoff's spec check in ``.ci/run`` on a clean clone of commit 0a992c2.

==========  ===============  ========  ========  ================================
Bit         Corner           Rise      Fall      Specification
==========  ===============  ========  ========  ================================
depth 2     typ_1p20V_25C    61.3 ps   62.5 ps   both edges from 55 ps to 75 ps
depth 2     slow_1p08V_125C  99.4 ps   101.6 ps  both edges from 55 ps to 140 ps
depth 4     typ_1p20V_25C    123.7 ps  124.9 ps  both edges from 110 ps to 140 ps
depth 4     slow_1p08V_125C  201.0 ps  203.1 ps  both edges from 110 ps to 260 ps
==========  ===============  ========  ========  ================================

Checks of the method
--------------------

Two second simulations run in ``make test`` and fail it when they disagree by more than 10% on either edge.

The first splits the chain on the extracted bit. After the end-to-end run, each chain inverter is simulated again on its own, with an ideal source that replays the waveform its input net had in that run, and with the rest of the extracted bit as its load. The sum of the stage delays is compared with the end-to-end figure for each edge at both corners (``exlatch study stages``). An ideal ramp with the same 20% to 80% slew in place of the recorded waveform gave stage sums 9% to 12% below the end-to-end figures, because a ramp lacks the slow tail of a real edge, so the recorded waveform is used.

The second checks the method against the kit. A chain of four sg13g2_inv_1, each as ``signoff extract`` writes it and each loaded by the next, is measured by the bench's method at the typical corner. Its delay is compared with the sum of the four stages' delays from the kit's Liberty, each read at the slew that the stage before it gives and at the input capacitance of the next inverter (``python -m exlatch.study.kitchain``).

The figures below come from ``make study-checks`` in the same run.

==================================  ===============  =========  ========  =============
Check                               Corner           Edge       Bench     Second figure
==================================  ===============  =========  ========  =============
depth-2 bit, sum of 2 stages        typ_1p20V_25C    rise       61.3 ps   61.3 ps
depth-2 bit, sum of 2 stages        typ_1p20V_25C    fall       62.5 ps   63.3 ps
depth-4 bit, sum of 4 stages        typ_1p20V_25C    rise       123.7 ps  123.6 ps
depth-4 bit, sum of 4 stages        typ_1p20V_25C    fall       124.9 ps  125.9 ps
depth-2 bit, sum of 2 stages        slow_1p08V_125C  rise       99.4 ps   99.5 ps
depth-2 bit, sum of 2 stages        slow_1p08V_125C  fall       101.6 ps  102.8 ps
depth-4 bit, sum of 4 stages        slow_1p08V_125C  rise       201.0 ps  200.9 ps
depth-4 bit, sum of 4 stages        slow_1p08V_125C  fall       203.1 ps  204.6 ps
four sg13g2_inv_1, kit's Liberty    typ_1p20V_25C    rise       87.4 ps   96.8 ps
four sg13g2_inv_1, kit's Liberty    typ_1p20V_25C    fall       90.7 ps   98.0 ps
==================================  ===============  =========  ========  =============

The stage sums agree within 1.2%, which shows that the bench takes each edge from the right crossing. The kit chain agrees within 9.7% on the rising edge, close to the limit. The bench's 20 ps edge has a 12 ps slew, and the inverters' fall transitions are near 16 ps, both below the kit table's first slew of 18.6 ps, so the Liberty sum extrapolates linearly from the table's first two points, as static timing does. The extracted inverters also carry less gate capacitance than the kit's Liberty states for them, because ``signoff extract`` writes the transistors with ``pre_layout=0``, which shortens the gate overlap in the kit's low-voltage models.

Guard delay in the register files
---------------------------------

In a register file, Y also drives its read driver's A and the wire to it, and X follows a data column that eight bits share. A slower edge on Y lengthens the delay. In ngspice runs of the extracted bits of the clean-clone ``.ci/run`` of commit b34338c (the same cells as now) with a lumped capacitance on Q_N and the same D edge at the typical corner, 10 fF gave 77.6 ps at depth 2 and 140.5 ps at depth 4, past the window, and 8 fF gave 74.6 and 137.5 ps (design review row 47).

``make array-guard`` (``python -m exlatch.study.guard_array``) therefore times the bits inside each whole extracted register file, one ngspice run per array and corner. CLK runs at 2 ns with a 1 ns high phase. A first write sets the data columns, and then words 0 and 7 are each written twice, with 0xaa and then 0x55, from 0x55. Every one of their sixteen bits moves in both writes, and neighbouring data columns move the opposite way. The delay from Y (the net on the bit's Q_N) to YD of every bit and edge is held to the specification's guard-delay rows of its depth, at each row's corners. The least faster edge of any bit is held to the lower bound and the greatest slower edge to the upper bound. A row that fails is a miss when ``signoff/pending`` lists it, and a listed row that holds, or is not measured, fails the bench. So do a bit whose Y or YD is not within 10% of the supply of its new level 50 ps before the next edge, a missing netlist or limit, and an unreadable waveform.

The register files drive each data column through a buffer and place each read driver, mirrored, beside its bit's Q_N (the guide 8x8 register file, section Rows). The figures below come from the clean-clone ``.ci/run`` of commit c4c7b26.

================  ===============  ==================  ==================  ==========================
Array             Corner           Least faster edge   Greatest slower     Specification
                                                       edge
================  ===============  ==================  ==================  ==========================
exlatch_array_d2  typ_1p20V_25C    68.2 ps             72.4 ps             from 55 ps to 75 ps
exlatch_array_d2  slow_1p08V_125C  110.7 ps            117.3 ps            from 55 ps to 140 ps
exlatch_array_d4  typ_1p20V_25C    131.4 ps            136.4 ps            from 110 ps to 140 ps
exlatch_array_d4  slow_1p08V_125C  213.0 ps            220.8 ps            from 110 ps to 260 ps
================  ===============  ==================  ==================  ==========================

``tests/test_guard_array.py`` compares one bit of the typical depth-2 run with a second simulation. The lone extracted bit and read driver carry the routed wire on Y lumped (its capacitance in the array's extraction less the two cells' own), and D replays the bench's own data column. Word 7 bit 0 must agree within 8% on each edge, and in each write Y must cross half the supply in the high phase of that write and within 0.1 ns of the bench's own crossing. On the arrays of the same run the bench gave 70.0 ps (YD rising) and 70.6 ps (falling), and the lone bit 69.6 and 67.8 ps, with 0.32 fF of routed wire on Y.

Planted fault
-------------

``tests/faults/drop_delay_inverter.patch`` removes the first inverter of the chain that the generator builds. signoff's faults check applies it to a copy of the project, rebuilds only the depth-4 bit with ``make bit-d4`` (its schematic, layout and extraction), and requires that the row guard_low_d4 then fails. The depth-4 bit keeps three stages, YD turns against Y, and the bench prints 0 for both edges.

Critical charge
---------------

The critical-charge bench strikes one node of the extracted bit at a time with a double-exponential current pulse, a 5 ps rise and a 50 ps fall time constant. The bit is written through W from 0.2 ns to 1 ns, struck at 2 ns while it holds, and read on Y 4 ns after the strike. The bit runs alone, with nothing on Q_N. A load on Q_N lowers Y's critical charge at depth 4, and a load or a slower write edge lengthens the guard delay (section Guard delay). In runs of this bench's search on the extracted bits of the clean-clone ``.ci/run`` of commit 4d2d755, with one exl_rdrv_1 held off on Q_N, Y's least charge at depth 4 fell from 99.3 and 143.0 fC to 86.2 and 124.9 fC at the typical corner (stored 0 and 1), and at the slow corner with 0 stored from above 200 fC to 156.2 fC, while with 1 stored Y still held at 200 fC. At depth 2 it rose by up to 2.4 fC. With that load y_ratio at depth 4 is 9.8 at the typical corner, still above its 2.5. The pulse pulls charge out of a node that holds a high level and pushes it into a node that holds a low level, as read at the moment of the strike in a run with no strike. That run must keep the stored value, or the bench stops without a figure. Every net of the extraction is struck: Y, X, YD, each chain node and the inner nodes of both C-element stacks, for both stored values.

The least charge that flips the bit is found in three steps. A strike of 200 fC comes first, and a node that does not flip there is printed at 200 fC after that one run. A bracket of 7.5 fC to 30 fC is then widened by halving or doubling until its low end holds and its high end flips, and the bracket is halved on a log scale until its ends lie within 1%. The high end is printed. The pulse is written as straight pieces, with times that strictly increase, whose area is the charge. A last point 1 ps after ten fall time constants returns the current to zero and adds less than 10 ppm. The searches run in a process pool, one ngspice thread each.

The same bench runs the same search on the storage nodes qint and qint_b of sg13g2_dlhq_1, as ``signoff extract`` writes it, at the same corner. The kit latch's weakest node (kit_weakest_fc) is the denominator of both ratios that the specification holds: the weakest node of the bit over it (weakest_ratio, at least 1.0) and the weaker value of Y over it (y_ratio, at least 1.5 at depth 2 and 2.5 at depth 4). X and Y are also struck with a 150 ps fall time constant, and those figures (the rows with a 150 ps pulse) enter no ratio.

The table below was written by ``make study-table`` from signoff's bench logs of ``.ci/run`` on a clean clone of commit bc92dd3. Figures are in fC, and Stored is the value written into the bit, so Y holds its complement.

.. include:: qcrit.rst

X is the softest node of both bits, and it sets weakest_ratio at 1.33 to 1.42, because a strike on X flips Y at once and the C-element then lets X float (the architecture's note on X). Y is guarded by the chain. At depth 4 and the slow corner the guard delay of about 200 ps exceeds what a 50 ps pulse can upset, so Y does not flip at 200 fC, while the 150 ps pulse flips it at 73 fC. The stretch rows of the specification ask for 1.5 on weakest_ratio and 4.0 on y_ratio at depth 4. The second is met, and the first is not, since X does not change with depth.

Node spacing
------------

A strike that reaches both Y and YD together defeats the guard. The spacing bench therefore reads the built GDS and prints y_yd_um, the least edge-to-edge distance between a source or drain diffusion on Y and one on YD. Source and drain diffusion is Activ less GatPoly, split into its separate pieces. Each piece takes its net through Cont, Metal1, Via1 and Metal2 from the labels Q_N and YD on Metal1, and the distance between pieces is the exact Euclidean distance in database units. The bench also requires transistors with a drain or source on both nets in the extracted netlist that signoff gives it. No corner bears on it, so its benches say so in ``no_corners``. The figures below come from the spacing benches of ``.ci/run`` on a clean clone of commit bc92dd3.

============  =====================  ===============
Bit           y_yd_um                Specification
============  =====================  ===============
depth 2       4.290 um               at least 1.5 um
depth 4       5.850 um               at least 1.5 um
============  =====================  ===============

In both bits the nearest pieces are the pMOS drain on Y at the left end of the cell and the pMOS drain on YD at the right end, which face each other along the row.

Array strike
------------

An array is only as hard as its word periphery. The array strike bench (``python -m exlatch.study.strike --array ARRAY``, signoff's benches array_strike_d2 and array_strike_d4) strikes one node at a time in a word slice of the routed register file, with the pulse and the 1% resolution of the critical-charge bench, and searches the least charge that corrupts the word.

The slice is built from the extracted cells of one word row: sg13g2_nor4_1 as the decoder gate that gives EN, exl_wcgate_1, exl_wldrv_1, two bits, each with its exl_rdrv_1 held off, and the wiring of the routed array. For every word of the array's extraction, the bench takes the total capacitance of EN, GCLK, W, W_N and the two bits' Q_N nets and subtracts the capacitance that the extractions of the cells on each net already give their pins, and the word whose W and W_N carry the least wire is sliced. The six bits that are not simulated load W and W_N with six times the charge that one extracted bit draws on each line as the lines open, over the supply. In the run named below, this gives word 5 of the depth-2 array, with 25.2 fF of wire on W and 23.9 fF on W_N and 2.0 fF and 1.9 fF of pin load for each bit not simulated, and word 6 of the depth-4 array, with 26.6 fF and 24.3 fF of wire.

CLK rises at 0.5 ns and falls at 1.5 ns, and each run takes a time step of at most 10 ps, as the critical-charge bench does. Bit 0 holds 0 and bit 1 holds 1, each with D at the opposite value, and the word is judged at the next rising edge, 2.5 ns. In the unaddressed word one address input of the decoder is high, so EN is low and the word must keep its data. In the addressed word all four are low, so EN is high and the word must take D, and a write that a strike blocks or cuts short counts as corruption, as does any bit that ends on the wrong side of half the supply. The strike pulls charge out of a node that is high at that moment in a run without a strike, and pushes it into one that is low. That run must end with the word's data, or the bench stops. Every inner net of the clock gate and the driver is struck, and GCLK, W, W_N and EN, in both words, early in the high phase (0.1 ns after W opens) and late (0.3 ns before CLK falls). EN and the clock gate's latch nodes are also struck at every 20 ps from 0.3 ns before CLK rises to W's opening, and the window's figure is the least over those times, printed with its time from the clock edge. The bits' own X is struck late in the high phase of the unaddressed word. The kit latch's weakest node comes from the critical-charge bench's search of sg13g2_dlhq_1 at the same corner.

Each node and word is one search in a process pool. The early strike gets the critical-charge bench's search from a bracket, and the late strike starts from the early figure, widening in steps of 1%, 2%, 4% and so on, so an equal figure costs two runs. In the window, the middle time gets the full search, and every other time, from the middle outwards, is struck once just below the least charge found so far: a time that holds there cannot undercut the figure by more than the 1% resolution, and one that corrupts is searched on down from there. A window figure can therefore sit up to 1% above the least over its times. The bench prints one figure per node, word and time, the window's time, the wiring and the pin loads, weakest_word_ratio (the least charge of any periphery search over the kit latch's weakest node) and word_over_bit (the same charge over the weakest X in the slice), and its count of runs and seconds.

The tables below were written by ``make study-table`` from signoff's bench logs of ``.ci/run`` on a clean clone of commit 82e5eea, and the kit-cell word from ``make kit-word`` on the same build. The kit-cell word is the same slice of sg13g2_lgcp_1, sg13g2_buf_2 as the driver of W, sg13g2_dlhq_1 with its storage nodes qint and qint_b set at the start, and sg13g2_ebufn_2, wired as the kit-cell array routes word 7, struck at the typical corner outside signoff. A blank cell is a time at which that node is not struck, and 200 fC is the search limit, where the word held.

.. include:: strike.rst

Every word fails both rows. The weakest strike is the same in both depths and corners: the clock gate's latch node m of the addressed word, 20 ps before CLK rises. While CLK is low the latch is open and m follows EN. A strike that pulls m low just before the edge is caught as the latch closes, GCLK stays low, and W never opens, so the whole word keeps its old data, which the user's code accepts. It takes 8.2 fC at the typical corner and 6.6 fC at the slow one, under the kit latch's weakest node and well under the bit's own X. In the unaddressed word, m and its feedback node fp upset the whole word at 12.9 to 13.6 fC at the typical corner and 9.7 to 10.1 fC at the slow one, about the charge of the bit's X, which the ratio of 2.0 asks to double. The kit-cell word is no harder: its clock gate's latch node net1 blocks the write at 8.1 fC. The specification's rows strike_word_kit_d2, strike_word_kit_d4, strike_word_bit_d2 and strike_word_bit_d4 therefore stand in signoff/pending with their figures until the word periphery is hardened. The design is not changed here.

Second simulation
~~~~~~~~~~~~~~~~~

The slice stands in for the array, so ``make test`` checks it at one point against the whole extracted depth-2 array (``python -m exlatch.study.strike_array exlatch_array_d2``). The slice's early search on m of the unaddressed word gives a least charge. The array is then run twice, in parallel, at 3% below and 3% above that charge, with m of the sliced word brought out as a port and struck at the same time in the second cycle: the first cycle loads the data flip-flops, the second writes the word next to it with D the opposite of the struck word's alternate bits, and every other word holds 0. The check fails unless the struck word is kept below and corrupted above, so a slice that is a factor of two off in either direction fails it. In ``make test`` of the same run, the slice gave 13.030 fC, and the array kept the word at 12.639 fC and lost it at 13.421 fC.

Hand checks
-----------

Two unit tests in ``make test`` check the measurements against answers known without the bench. A test circuit in ``tests/cases/study/resistor_node.spice`` holds a node of 10 fF high through a 10 Mohm resistor alone, and a switch latches it low once it falls below 0.60 V. Its critical charge is 10 fF times 0.60 V, 6.0 fC, and the bench's search found 6.039 fC (``tests/test_qcrit.py``). A test layout in ``tests/cases/spacing/diagonal.txt`` places two diffusion pieces on Y and two on YD so that the nearest pair lies 0.9 um by 1.2 um apart on the diagonal, and the spacing bench must give exactly 1.500 um, where a Manhattan or facing-edge measure gives 1.600 um (``tests/test_spacing.py``).

The same drop-inverter fault as above must also fail the row qcrit_weakest_d4. With three stages, YD disagrees with Y in hold, so the C-element never restores X, and X flips at about 4 fC, a ratio near 0.42.
