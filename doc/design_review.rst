Design review
=============

Each row is a case that failed under the plan, with its fix and what covers it now. Rows 1 to 7 were found before any design work by working concrete cases through the requirements and the plan alone. Row 8 was found later from the plan and the specification, by reasoning and without simulation. Row 9 came from a review of the change to the C-element keeper and the area stand-in, given only the requirements, the plan and the change. That review ran schematic-level ngspice cases of the new keeper at the typical and slow corners (hold with leakage, charge sharing on the stack nodes, both inputs swapping at once, one input pulsing, power-up) and found no failing case in the circuit. Row 10 was found when the sampler block was first routed, and row 11 when the first libraries were read. Rows 12 to 15 were found while the clock gate and the two drivers were sized, drawn, characterised and checked by hand. Rows 16 to 21 came from a review of the change to setup, hold and pulse width (the push-out criterion, the shared search, the finer grid and the check between points), given only the requirements, the plan and the change. That review ran its own ngspice cases on the extracted cells at both corners. Row 22 was found when the check between points first ran on the new libraries. Rows A1, A2, A4 and A5 come from the review of the plan's blocks and carry its numbers. Rows 23 to 26 were found while the arrays were built and measured, and rows 27 to 33 came from a review of the arrays, the driver change and the bit model change, given only the requirements, the plan and the change. That review ran its own ngspice cases on the extracted cells at both corners and its own Icarus runs of the vectors against the behavioural model. Rows 34 to 36 were found while the three arrays were timed and one read edge was run in ngspice. Rows 37 to 40 were found while lclayout was brought back into service with pin landings and the views and arrays were rebuilt with its read driver. Row 41 was found while tests were written for the survivors of a mutation draw on the project's own measurements, and row 42 lists those survivors. Row A3 comes from the review of the plan's blocks, and rows H1, H4 and H5 from the review of the array strike bench in the plan; both carry the plan's numbers. Rows 43 and 44 were found while the array strike bench was built. Row 45 was found by a check of the bits' constraints with a read driver's load on Q_N. Row 46 was found by an independent ngspice run of the extracted register files, and row 47 came from a review of its mend, given only the requirements, the plan and the change, which ran its own ngspice cases on the extracted cells and arrays. Row 48 was found by ngspice runs of the three extracted arrays beside their static timing, and row 49 by an ngspice run of the extracted register files at the guide's write timing. A row whose cover belongs to a part that is not built yet says so, and that part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The drop-inverter patch leaves 16 devices in exl_gglatch_d4_1 while a stored lclayout placement names 18. lclayout stops with exit(1), so both planted faults end in a crash, which signoff does not count as a catch. A fault build of the whole library would also take about 30 minutes.
     - high
     - The device order is computed from each device's role at every build and no placement file is committed. A fault entry builds only the depth-4 schematic, layout and extraction. The guard-delay bench prints 0 where YD does not follow Y.
     - The placement is computed at every build (``tests/test_layout_placement.py``, including a netlist with one chain stage dropped). signoff's faults check in ``make test`` applies ``tests/faults/drop_delay_inverter.patch`` with the narrow build ``make bit-d4`` and requires spec:guard_low_d4 to fail, which it does with 0 ps on both edges (the guide Hardening study). The second entry, on the critical-charge row, comes with that bench and is listed in signoff/pending until then.
   * - 2
     - At the first sizing, X storing 1 flipped at 3.4 to 7.5 fC against 8.4 to 8.6 fC for the weaker node of sg13g2_dlhq_1 at the typical corner, and Y at depth 4 reached only 1.6 to 2.2 times the kit node.
     - high
     - The C-element uses 0.6 um nMOS and 1.2 um pMOS and the forward inverter is near sg13g2_inv_1 size (0.74 um and 1.12 um). The chain is tuned in the study for its heavier load.
     - The rows qcrit_* of signoff's spec check in ``make test``, fed by the benches qcrit_d2 and qcrit_d4. X is the weakest node at 1.33 to 1.42 times the kit node at both corners and depths, and Y reaches 4.8 to 28 times (the guide Hardening study gives every node and the run).
   * - 3
     - signoff's routed check needs one routed block that uses every row cell. A word row holds one bit depth only, and exl_celem2_1 and the fill cells appear in no array.
     - high
     - A sampler block holds a word row of each depth and a row with exl_celem2_1 and every fill cell, and [routed] points at it. The arrays are signed off as blocks.
     - signoff's routed check on the sampler, run by ``make test`` (the guide Blocks gives the run on commit bcb8e58), and ``tests/test_array.py``.
   * - 4
     - The guard-delay figure was the smaller edge, but the upper bounds exist to limit the unguarded time after a write, which the slower edge sets.
     - medium
     - Both edges are printed. The faster edge is held to the lower bounds and the slower edge to the upper bounds (140 ps and 260 ps at the slow corner).
     - The six guard rows of signoff's spec check in ``make test``, which the benches guard_d2 and guard_d4 feed with both edges (the guide Hardening study gives the figures and the run), and ``tests/test_guard.py`` (the pick of the faster and slower edge both ways).
   * - 5
     - One strike transient took 0.5 to 2 s, and a serial critical-charge search over every node overran the sign-off budget.
     - medium
     - Searches run in a process pool with one ngspice thread per run, start from a bracket around an estimate, and stop at the 200 fC limit after one run. The 150 ps pulse is applied to X and Y only.
     - The spec check's time in ``make test``, which signoff prints, and each bench's own count of strike runs and seconds in its log. In ``.ci/run`` of commit 7f156cd the spec check took 80 s and the faults check 62 s, and each critical-charge bench made 160 to 182 strike runs in 55 to 63 s at one corner.
   * - 6
     - lclayout draws rails, NWell and implant over its own width. Widening only the boundary to the 0.48 um site leaves a strip without them, which breaks M1.b and NW.b against a neighbour and cuts the rails.
     - medium
     - Post-processing stretches every layer that meets a side edge to the new boundary and splits the padding between the two sides.
     - signoff's abutment check, and ``tests/test_layout_finish.py`` with a cell just past a site multiple and one exactly on it.
   * - 7
     - The guard delay was to be checked against the sum of the chain inverters' Liberty delays, but the chain inverters have no Liberty of their own.
     - low
     - The stage delays on the extracted bit must sum to the end-to-end figure within 10%, and the bench's method must match the kit's Liberty within 10% on four sg13g2_inv_1.
     - ``make study-checks`` in ``make test`` (``exlatch study stages`` at both corners and ``python -m exlatch.study.kitchain`` at the typical corner, each failing the run past 10%), with the figures and the run in the guide Hardening study, and ``tests/test_guard.py`` and ``tests/test_kitchain.py``. The kit check passes by a thin margin, with a ratio of 0.903 on the rising edge.
   * - 8
     - The user drives WE, WA and D from rising-edge flip-flops. At edge k the addressed word's clock gate has latched its enable and the bits stay transparent for the high phase. Just after the edge the flip-flops change D to the next word's data, which the bits follow, so the word holds the next cycle's data when CLK falls. The kit-cell array has the same fault. This case was found by reasoning on the plan and was not simulated.
     - high
     - Each data column captures D in one rising-edge flip-flop, in every array including the kit-cell one, so that WE, WA and D are all sampled at the rising edge of CLK (the array guide).
     - ``tests/test_array_capture.py`` (the depth-2 array at gate level holds the data of its edge while D changes just after it, a copy whose bits take D from the ports instead of the flip-flops fails, and the kit-cell array reads back every word), and signoff's logic check on the three arrays.
   * - 9
     - The area stand-in was said to judge a figure that signoff already computes, because on a probe cell of one site signoff reported the prBoundary area as CELL.area_um2.
     - medium
     - None, because the case is wrong for the specification's area rows. signoff's lvs check does report the prBoundary area (19.958 um2 for exl_gglatch_d2_1), but its spec row area_d2 is judged on the bounding box of every layer and reports 25.29 um2. The row stays pending as a tool row, and the stand-in holds the boundary area.
     - ``make test`` (signoff's spec item area_d2 and ``python -m exlatch.area``), and ``tests/test_area.py``.
   * - 10
     - The sampler, routed with the lclayout layouts of the three cells, stops in OpenROAD's detailed router with DRT-0073 (no access point) on A of exl_celem2_1. lclayout runs the cells' inner Metal2 over 8 of their 11 signal pins, so no Via1 can land on them with its Metal2 pad 0.21 um (M2.b) from the cell's own Metal2.
     - high
     - lclayout's router keeps a Via1 landing free on every signal pin, and the path rule keeps the drawn layout of any cell whose lclayout layout the pin check still refuses. ``exlatch lef`` refuses any cell with a signal pin that has no landing, so a cell with the same fault stops at the layout stage.
     - signoff's routed check in ``make test``, the landing tests in ``tests/test_abstract.py`` (a Metal2 edge at the 0.21 um space and 5 nm inside it, above and beside the pin, and Metal2 over a pin of a drawn cell), ``tests/test_layout_landing.py``, and ``tests/test_layout_lclayout.py``, in which lclayout's router alone covers A, OE and OE_N of a two-finger clocked inverter and the router with landings leaves every pin clear.
   * - 11
     - The first typical library named the C-element's state node in its leakage states (``when : "A&!B&IQ"``). OpenSTA 3.1.0 reads that with Warning 1130 (when references unknown port IQ), so signoff's liberty check failed at both corners.
     - low
     - Every leakage state is named by the cell's output instead (``A&!B&Y``, and ``Q_N`` for the bits), which states the same condition.
     - signoff's liberty check in ``make test``.
   * - 12
     - In the word-line driver, an always-on transmission gate of the input inverter's size (0.64 um nMOS, 1.00 um pMOS) brought W_N 14 to 18 ps ahead of W at the typical corner and 25 to 27 ps ahead at the slow corner, with 0.035 pF on each output of the extracted cell. W and W_N of a bit must switch together.
     - medium
     - The transmission gate is narrowed to 0.44 um and 0.66 um, which puts the two 50% crossings within 1 ps of each other at both corners on the extracted cell.
     - ``tests/test_drivers.py``, which reads both edges of A to W and A to W_N from the committed libraries (held equal to the rebuilt ones by signoff's rebuilt check) and fails past 10 ps, and the row "W_N after W" of the cells' timing tables.
   * - 13
     - A hand estimate of the read driver's off-state Z capacitance from the wiring, junctions and overlap on Z came to 3.08 fF, against 6.02 fF in ngspice at the typical corner. While the driver is off, the input pair whose gate is on joins its inner node to Z over part of the swing.
     - low
     - None in the circuit, because the Liberty figure is measured with the driver off as specified. The hand calculation counts the joined node over the part of the swing where its pair conducts, with the pair's threshold from one DC solution, and agrees within 20%. The guide Cells says that the figure is about twice that of Z alone.
     - ``tests/test_cells_extracted.py`` at both corners and both levels of A, with a case that leaves out the junctions and must fall outside 20%.
   * - 14
     - The read driver's three_state_disable group, written with delay tables alone, gives OpenSTA Warning STA-1210 (missing rise_transition and fall_transition), so signoff's liberty check would fail.
     - low
     - The group also carries transition tables, the time the current through Z takes to fall from 90% to 10% of its enabled value, from the same runs as the delay. signoff does not simulate disable arcs, so both figures are checked by a second simulation (the guide Characterisation).
     - signoff's liberty check in ``make test``, and ``tests/test_characterise.py``.
   * - 15
     - The drawn path could not route the read driver or the word-line driver with 12 passes of its router on the first three device orders, and it stopped with "none of 6 device orders could be routed".
     - low
     - The router gets 40 passes and the drawn path takes further device orders, three at a time, until one routes at the pitch. The three earlier cells come out byte-equal to their layouts before the change, because they converge within 12 passes on their first orders.
     - ``tests/test_draw.py``, which draws every cell with transistors, and signoff's drc, lvs, lef and abutment checks in ``make test``.
   * - 16
     - The search as the change first stated it, with trials as long as the earlier ones, took 15 to 69 s of ngspice time for one data edge at one point (22 to 29 trials). The 216 searches of each corner would need about 28 minutes on 8 cores, against the 12 minutes of the characterise stage.
     - high
     - Each trial starts its first edge 0.3 ns after the DC solution, stops 1 ns after its last ramp, may take 100 ps steps between edges, and runs in one ngspice process for the whole search, which reads the models once. The search has 12 steps. All six cells at both corners, with 8 by 8 constraint tables, took 557 s on 8 cores with nothing else running, and 617 s in the ``.ci/run`` of commit 1c28097.
     - The characterise stage's time, which ``make test`` prints, and the run time in the guide Characterisation.
   * - 17
     - The check points at 30 to 100 ps on both pins miss the arrays' D, which one flip-flop drives into eight bits at about 0.35 ns (typical) and 0.53 ns (slow). At W 0.1 ns, typical corner, the depth-2 bit needs 191.5 ps of setup at D 0.3 ns, and the 6 by 6 table interpolates 179.6 ps there.
     - medium
     - The check also tries (W or CLK near 0.075 ns, D or EN near 0.35 ns) and the reverse. The bend rule adds 0.30818 and 0.88968 ns to the bits' D axis at both corners, so D 0.3 ns lies next to a table point.
     - ``make between`` in ``make test``, which passed at all 108 points in the ``.ci/run`` of commit 1c28097.
   * - 18
     - At slow W slews the least pulse lies below one ramp. The depth-2 bit at the slow corner with a 2.5074 ns W slew is written with 10% push-out by a pulse of 0.9 ns, which peaks near 0.6 of the supply, so a search that starts at the ramp time (4.18 ns) never finds a failing end.
     - medium
     - A pulse narrower than its ramp turns back where its two ramps meet, short of the rail, and the search runs from no pulse to 1.5 ns beyond the ramp. The slow library states 0.89 ns there.
     - ``tests/test_constraints.py`` (the turning point by hand, and an overlap refused outside a pulse), and the pulse-width points of ``make between``.
   * - 19
     - With W at 2.5074 ns and D at 0.0186 ns, typical corner, D to Q_N reaches 10% push-out (72 ps against 66 ps) with D 1.9 ns before W's 50% point, while the data is lost only at 0.40 ns. The setup is 1.47 ns more pessimistic than the data loss.
     - medium
     - None, because the push-out is real. A timer that reads the D to Q_N arc would not see a write slowed by a closing W. The guide Characterisation states the pessimism, and the arrays drive W at about 75 ps.
     - The guide Characterisation, section Known weaknesses.
   * - 20
     - The reference delay changes with slew (66.2 ps at 0.0186 ns and 98.4 ps at 0.1 ns on both pins of the depth-2 bit), so a check between points that took its reference from a grid point would judge the push-out wrongly in either direction.
     - low
     - Each check point has its own reference trial at its own slews, in the same ngspice session.
     - ``make between``, whose report gives both delays of every point.
   * - 21
     - A point that fails the check between points only gets a row in signoff/pending, and the optimistic table ships as it is.
     - low
     - A failing point fails ``make test`` unless it is listed, and row 22 adds the guard that made every point pass. A listed point that passes fails the check too.
     - ``make between``, and ``tests/test_constraints.py`` (pass, fail, listed miss, listed pass and a listed key that is no point).
   * - 22
     - The first libraries of the change failed the check between points at 21 of 108 points. At CLK and EN 0.0343 ns, typical corner, the clock gate's hold of EN rising interpolated to -48.94 ps, but a window search there put it at -48.66 ps, and EN rising 48.94 ps before CLK let GCLK rise to the rail. At a capture boundary the cell goes from working to failing within a fraction of a ps, and the interpolation fell up to 2.8 ps short of the limit.
     - high
     - Every stated setup, hold and pulse width is the search's limit plus 2 ps and 1% of the limit.
     - ``make between`` in ``make test``, and ``tests/test_constraints.py`` for the guard by hand.
   * - A1
     - Eight sg13g2_dfrbpq_1 (12.96 um each) cannot sit under data columns of 9.12 um (depth 2) or 11.04 um (depth 4). A capture row of the eight flip-flops and the decoders is about 158 um long, wider than every word row, so all three arrays would get the same core area and both area ratios would come out 1.00.
     - high
     - The shared cells sit in a row head at the left end of each word row, one flip-flop and one gate of each decoder per row, and every head is filled to the same 20.16 um.
     - ``tests/test_register_file.py`` (every row as wide as the others, a shared row one site wider refused, a capture row of eight flip-flops and sixteen decoders refused, one flip-flop for each bit). The area ratio itself comes with the kit-cell array and the array_area bench, which are listed in signoff/pending.
   * - A2
     - signoff's logic check on an extracted array of about 2,100 devices, with about 29 vectors at the default 6 ns, takes about an hour a run, and four runs would overrun the sign-off stage.
     - high
     - 20 vectors of 2 ns. One run of 19 vectors of 2 ns on the extracted depth-2 array took 643 s at both corners side by side, on a machine loaded by other simulations. A signoff run of 25 vectors of 1.5 ns on both arrays, on the working copy before commit 480965e, took 995 s, and at the slow corner Q was short of its rail 1.35 ns after CLK rose in a write that was read at once, so the step is 2 ns and the count 20. In the clean-clone ``.ci/run`` of commits 480965e, f28d3df and ba64de1 the logic check took 703, 772 and 795 s and the signoff stage 806, 896 and 952 s, so the stage is at its 900 s budget and passed it once. With the kit-cell array signed off as a third block, the clean-clone runs of commits ee20d43 and fb0867a took 854 and 933 s for the logic check and 968 and 1088 s for the stage, over the budget, with the whole run at 2203 and 2153 s. Listing the logic items as pending would not shorten it, because signoff runs listed items too.
     - signoff's logic check on both arrays in ``make test``, and the sign-off stage time that CI prints.
   * - A3
     - A strike that flips the latched enable of an unaddressed word's clock gate while CLK is high raises GCLK, and W opens for the rest of the high phase. The word takes another word's data, and eight hardened bits are lost to one strike on an unhardened node. No bench struck the periphery.
     - medium
     - The array strike bench strikes every net of the clock gate and of the word-line driver, GCLK, W, W_N and EN in a word slice of each register file, and compares the least charge with the kit latch's weakest node and with the bit's own X in the same slice. It confirms the case: in the unaddressed word m upsets the whole word at 12.9 fC (typical) and 9.7 fC (slow) at depth 2, about the charge of the bit's X. The rows strike_word_kit and strike_word_bit fail and stand in signoff/pending with their figures. Hardening the periphery is left to the next change, and the design is not changed here.
     - signoff's benches array_strike_d2 and array_strike_d4 in ``make test``, ``make array-strike`` (the slice against the whole extracted array), ``tests/test_strike.py``, and the study guide's section Array strike.
   * - A4
     - The decoders give an active-high read select, but TE_B of sg13g2_ebufn_2 is active low. Through a kit buffer the kit-cell array disables the selected word and enables the other seven, which fight on every bit line. The area bench alone would never see it.
     - low
     - The kit-cell array drives TE_B through sg13g2_inv_2, and is read back at gate level and signed off as a block like the other arrays.
     - ``tests/test_array_capture.py`` (every word of the kit-cell array read back, and a copy with sg13g2_buf_2 on each read select fails, reading x on every word), ``tests/test_register_file.py`` (TE_B of each read driver is its word's inverted select), and signoff's logic check on ``exlatch_array_kit`` at both corners.
   * - A5
     - The enabled read driver sees about 0.055 pF on its bit line against the 0.040 pF it was sized for, and OE and OE_N carry about 0.043 pF against the word-line driver's 0.035 pF.
     - low
     - The cell guide gives the read driver's delay at 0.055 pF, and the word-line skew is held at 0.045 pF too.
     - ``tests/test_drivers.py`` at both loads and both corners, the 0.055 pF rows of the cells' timing tables and ``tests/test_datasheet.py``, and ``make array-skew`` in the routed arrays.
   * - 23
     - The word-line driver's Verilog model lets W fall 2 ps after W_N rises. The bit's model stored x for any pair of W and W_N that was not complementary, so every word of the array read x in the gate-level capture test.
     - medium
     - While the pair is not complementary, the bit's model keeps its value unless D differs from it, as a write gate with one device on does.
     - ``tests/test_verilog.py`` (the bit through both overlaps, with the same and with other data), and ``tests/test_array_capture.py``.
   * - 24
     - In the first routed depth-2 array, with the earlier driver and driven by its clock gate instead of the ideal ramp of the libraries, W_N came 18 ps after W at the typical corner and 32 ps at the slow corner as the write opened, against the 10 ps of the driver's own tables. The transmission gate passed GCLK's edge straight on, slowed by the clock gate's output resistance and the W_N stage's gate load. With that fixed, the skew of a routed row follows its load balance: the bits load W with more gate than W_N, and the router gives W and W_N of one row up to 9 fF of wire apart. In the clean-clone ``.ci/run`` of commit 480965e, word 7 of the depth-2 array and every measured word of the depth-4 array part by 10 to 27 ps, W_N leading.
     - medium
     - The driver's input inverter now drives both paths, so A carries 2.9 fF instead of 13.6 fF and the driving cell no longer moves W against W_N. The cell grows from 4.80 um to 5.76 um. Lumped trials of schematic drivers with two, three and four output fingers, each driven by the extracted clock gate into eight extracted bits with 10 fF more wire on one line than on the other, still parted W and W_N by 24 to 38 ps at the slow corner, so no sizing alone holds every routed row within 10 ps while the libraries' own skew stays within it. The late edges are listed in signoff/pending. Matched routing of W and W_N, or a load on W_N inside the bit that equals the extra gate on W, are the fixes left.
     - ``make array-skew``, with ``tests/test_array_skew.py`` (limit in both senses, listed and stale edges, a second simulation of word 0 with the routed row's wire lumped, within 2 ps of the bench).
   * - 25
     - Drawn at the 0.52 um gate pitch, the new word-line driver's A pad lies off the Metal2 tracks between Metal2 of its own, and OpenROAD left one Metal2 spacing fault at it in the sampler block.
     - medium
     - The word-line driver is drawn at the 0.54 um pitch, where the sampler and both arrays route with no violation. The pin check now also keeps room for the router's Metal2 patch (row 37), which is the exit that the driver's A pad lacked at 0.52 um.
     - signoff's routed check on the sampler and its drc check on both arrays.
   * - 26
     - The write decoder's NOR4 raises its output through four pMOS in series. With WA changed 0.5 ns before CLK rose, the enable of word 7 crossed half the supply only at the edge at the slow corner, and the word was not written.
     - medium
     - None in the cells. The user guide gives the setup of WA, 0.54 ns (typical) and 0.83 ns (slow), and the skew bench changes WA 0.9 ns ahead.
     - ``make array-timing`` (setup of WE, WA and D at both corners), with ``tests/test_array_timing.py``.
   * - 27
     - The first 19 vectors read most words only in their own write cycle. A decoder that also writes word b when word a is written passed all compared vectors for 46 of the 56 pairs of words.
     - high
     - Partly fixed. A read of every word after the first pass (25 vectors) saw such a fault for 31 of the 56 pairs, but five more vectors of 2 ns would add about 175 s to a sign-off stage that already takes 806 to 952 s of its 900 s. The 20 vectors read words 2, 4 and 7 again and see 8 pairs. The decoders' function is checked on the netlist, and LVS ties the layout to it.
     - ``tests/test_register_file.py`` (each address enables one decoder of each kind, and the pairs that the vectors see, a listed miss until the reads fit the stage).
   * - 28
     - D, WA and WE changed only with the falling edge of CLK in the vectors, so an array that writes while CLK is high, or at the falling edge, passed every vector.
     - medium
     - One vector raises WE and moves WA and D while CLK stays high after a write with WE low, and the word at the new address is read after CLK falls. The positive case, a word that keeps the data of its edge while D moves, is held at gate level.
     - ``tests/test_register_file.py``, and the gate-level capture test in ``tests/test_array_capture.py``.
   * - 29
     - With a short CLK high phase W has not settled before it falls, and the closing skew grows: at the slow corner 4.5 ps at 1.0 ns, 16.3 ps at 0.40 ns and 39.1 ps at 0.30 ns, and 0.25 ns fails to write.
     - medium
     - None yet. The user guide's least high phase is never under 0.40 ns.
     - Not covered. ``make array-writes`` checks at that phase only that every write holds, and ``make array-skew`` runs a 1 ns high phase.
   * - 30
     - After the driver changed, the committed views of exl_wldrv_1 were still the old driver's, so the rebuilt check would fail and the Verilog delays were stale.
     - medium
     - The libraries were characterised again and every view was copied from the build. Only exl_wldrv_1's tables changed.
     - signoff's rebuilt check.
   * - 31
     - The read word line's skew follows the balance of its own loads. With sg13g2_nor3_1 driving the driver and 43 fF on OE against 48 fF on OE_N, OE_N lagged OE by 10.2 ps (typical) and 14.4 ps (slow).
     - low
     - None. A skew on OE and OE_N only delays the read, and the logic check holds Q within its step.
     - signoff's logic check on both arrays.
   * - 32
     - The read select makes before it breaks. When RA changes, the new word's OE rises 97 ps (typical) and 150 ps (slow) before the old word's falls, and two read drivers fight on every bit line where the words differ.
     - low
     - Accepted. Q settled in 0.52 to 0.57 ns (typical) and 0.92 to 0.94 ns (slow) in the review's runs, and the user guide says so.
     - signoff's logic check on both arrays.
   * - 33
     - A short CLK low phase loses the next write. At the slow corner a 0.15 ns low phase left the word unwritten, because the clock gate's latch needs the low phase to pass EN.
     - low
     - None yet. The user guide asks for a low phase long enough for the clock gate. Static timing gives the setup of WE and WA to the rising edge, but no least low phase, because the clock gate's library has no pulse width on CLK.
     - Not covered. ``make array-timing`` gives the setup of the enable only.
   * - 34
     - The project's libraries hold no internal power for an input whose output stays put, such as CLK of an idle clock gate or W, W_N and D of a bit that keeps its value. The kit's libraries do. In the kit-cell array such power comes to about 0.11 pJ a write for the seven idle sg13g2_lgcp_1 and about 0.2 pJ for the 56 bits not written, so the write energy of the exlatch arrays is low beside the kit-cell array's.
     - medium
     - None yet. The characteriser must measure the energy of these input transitions. The user guide says that the write energy is low by this amount.
     - Listed in signoff/pending (unbuilt:liberty:input_power).
   * - 35
     - The contents of the words that are not read move Q. Each disabled read driver joins the bit line to one of its inner nodes, whose level follows its stored bit, and in ngspice runs on the extracted depth-2 array at the typical corner the rising Q edges moved by up to about 45 ps with those contents. Static timing cannot see it.
     - low
     - None. The read-edge bench keeps the unread words at 0, and the user guide names the effect. signoff's logic check reads with every word holding its own pattern.
     - signoff's logic check on the three arrays.
   * - 36
     - exl_rdrv_1's library times Z from OE only, with no arc from OE_N, so static timing cannot see OE_N lagging OE (row 31).
     - low
     - None yet. The read access of static timing was within 2.5% to 7.4% of ngspice on the extracted depth-2 array, where both enables are driven.
     - ``tests/test_array_read_edge.py``.
   * - 37
     - The pin check asked only for room for the Via1's Metal2 pad. The lclayout read driver and word-line driver passed it, and the sampler was left with four violations: OpenROAD stacked Via1 and Via2 on A of exl_wldrv_1 and OE of exl_rdrv_1 and met M2.d with a 0.20 by 0.57 um Metal2 patch along the vertical, which ran into or within 0.21 um of the cells' own Metal2.
     - high
     - The pin check, the landing nodes of lclayout's router and the Metal2 growth of the post-processing keep room for the patch, up or down from the via, as well as for the pad. The sampler and all three arrays then routed with no violation.
     - signoff's routed check and its drc check on the arrays, and the patch cases of ``tests/test_abstract.py`` and ``tests/test_layout_landing.py`` (Metal2 just clear and 5 nm inside the patch, above, below and both).
   * - 38
     - lclayout gives via layers no spacing among themselves. In the trial of landings in lclayout's router that preceded this work, two Via1 pads of different nets came out 0.48 um apart and the kit's DRC failed M1.b and M2.b.
     - medium
     - Via1 nodes of two nets closer than 0.5 um conflict in the router.
     - ``tests/test_layout_landing.py`` (a pair at 0.5 um and one at 0.49 um), and signoff's drc check on the lclayout read driver.
   * - 39
     - With the read driver on its lclayout layout, the static timing of the depth-2 array puts the rising Q edges 51.6 ps after the falling ones where ngspice on the extracted array puts them 86.8 ps after, while each edge stays within 3.8% of ngspice. The comparison allows 30 ps between the two splits.
     - low
     - None was made for it. On the arrays of commit c4c7b26, with buffered data columns and mirrored read drivers, the splits are 65.6 and 51.2 ps. The cause of the earlier gap was not traced.
     - ``tests/test_array_read_edge.py``.
   * - 40
     - The skew bench set the bits' storage nodes low with .nodeset. In the rebuilt depth-4 array at the slow corner 36 of the 64 came out high at the operating point, and all 64 once rshunt was added. The stored bits load W and W_N, so such a run measures another state than the bench states. With the arrays rebuilt, the depth-2 array's operating point also stopped on a singular matrix at a gate node of a bit, and with a second nodeset on each bit's output at an inner node of a disabled read driver.
     - medium
     - The bench holds every storage node low through the operating point (.ic), as the read-edge bench does, and gives every node 1 TOhm to ground (rshunt) so that the floating inner nodes of the disabled read drivers have a DC path. The edges past 10 ps of the run that follows are listed in ``signoff/pending`` (row 24).
     - ``make array-skew`` in ``make test``.
   * - 41
     - The critical-charge pulse repeated one time point (2.005 ns) once the strike time was added to its times. Every strike run of the bench and of its planted fault printed the ngspice warning "current source istrike has non-increasing PWL time points", 1002 times in one build, and the run simulated another current than the one stated. On X of the depth-2 bit holding 0 at the typical corner the search ended at 12.68 fC with the repeat and 12.75 fC without it, within the search's 1% resolution. On the extracted depth-2 bit of the ``.ci/run`` of commit bc92dd3 at the typical corner, the search on PD2 holding 0 ended at 34.54 fC with the repeat and 37.05 fC without it, and on PU1 holding 1 at 89.57 fC and 92.53 fC, the figures of the earlier table and of the new one. Across the table PD2 and PU1 rose by 3% to 15%, PU2 by at most 1%, and X, Y and the kit latch's nodes, which set the two ratios of the specification, moved by 2.2% or less. weakest_ratio moved by 0.7% or less and y_ratio by 2.7% or less.
     - medium
     - A point that lands on the one before once the strike time is added is dropped. The qcrit figures of the guide Hardening study come from the run of commit bc92dd3, which has the fix.
     - ``tests/test_qcrit.py`` (the times of both pulses strictly increase, and the area is the charge to 1e-4 fC).
   * - 42
     - A mutation draw on the project's own measurements (seed 20261221) left changes that no test saw. In the check between points a slew was doubled, setup_rising and setup_falling were swapped, the pulse-width slews were halved or doubled, the report's ps figure was off by 10^6 and the test for an empty check was inverted. The skew deck's clock and address ramps ran backwards, its address change came after the second write, and its time step was doubled. The guard bench's stage sum subtracted a stage or took the wrong unit, and its deck had D high at 0.83 V or D rising as a step. The area bench refused rows that touch. Array timing passed over a missing capture value or module and listed the wrong lines as unannotated drivers. The critical-charge floor was doubled and the pulse's last point moved back. The pulse's area test also compared 10 fC under pytest's default absolute tolerance of 1e-12, which passes any charge.
     - medium
     - Tests were written at each part's own level. The check points are built from a small library whose tables are planes, and the check is run with its trials stood in for. The skew deck's stimulus and the guard deck's D are read back, the stage sum of made waveforms is checked by hand, rows that touch or overlap by one unit are tried in both orders, array timing is given a capture path without each of its five borrowing figures in turn, and the floor is tried just either side. Each pytest.approx in the tests whose expected value is under 1e-9 now gives its absolute tolerance or compares in fC or ps. Each change, applied alone to a copy of the project, failed at least one of these tests.
     - ``tests/test_constraints.py``, ``tests/test_array_skew.py``, ``tests/test_guard.py``, ``tests/test_array_area.py``, ``tests/test_array_timing.py`` and ``tests/test_qcrit.py``.
   * - H1
     - The bench as planned struck only unaddressed words. In the addressed word (EN high, D differing from every stored bit), a strike that pulls one clock-gate latch node low between the rising edge and the opening of W keeps W shut, and the word keeps old data that the user's code accepts as valid. EN of the addressed word is held high only by the four series pMOS of sg13g2_nor4_1.
     - high
     - The bench strikes the addressed word too, and a blocked or cut write counts as corruption. It finds the weakest strike of the whole slice there: m of the addressed word 20 ps before CLK rises blocks the write at 8.2 fC (typical) and 6.6 fC (slow), and EN pulled low 140 ps before the edge at 19.1 fC (typical, depth 2).
     - signoff's benches array_strike_d2 and array_strike_d4 at both corners, and ``tests/test_strike.py`` (each word judged against what it must hold).
   * - H4
     - A strike fixed at 0.15 ns before the edge misses the most sensitive time for EN and the latch nodes, and can overstate the figure up to about twice.
     - medium
     - For EN and the clock gate's latch nodes the bench strikes at every 20 ps from 0.3 ns before CLK rises to the opening of W, and prints the least charge with its time. In the run of commit fcb2f93 the most sensitive times lie from 260 ps before the edge to 100 ps after it, and m of the addressed word, the weakest strike of every slice, is most sensitive 20 ps before it.
     - signoff's benches array_strike_d2 and array_strike_d4, and ``tests/test_strike.py`` (the most sensitive time picked in either order, the times of the window, a search that holds at the limit printed at the limit).
   * - H5
     - The budgets did not add up: a strike bench with about 29 nets, three times, both depths and corners came to about 1,280 runs, about 24 minutes on 8 cores, on a signoff stage already at its line.
     - high
     - Two bits are simulated with the other six as extracted load, the word is judged at the next rising edge, 2.5 ns into a run, the late strike starts from the early figure, the window strikes each time once below the least charge found so far, and the kit-cell word runs outside signoff. In the clean-clone ``.ci/run`` of commit fcb2f93 the four runs of the two benches made 618 to 683 strike runs each, in 150 to 321 s side by side with the rest of the stage. The signoff stage took 806 s there, 869 s in the run of commit 3fa7394, and 837 s in the run of commit 79cb2a7, where the bench ran at a lower priority. Two later runs took 928 s (the lower priority again) and 1,148 s (a 20 ps time step), on a host on which every other stage also ran 20% to 50% slower. The lower priority made the spec check the stage's last check and was dropped. The 20 ps step moved the late figures at the slow corner by up to 5% and was dropped too. The first three runs are inside the stage's 900 s line and the last two are not, and the clean-clone runs of the previous changes took 373 to 625 s, so the two benches add more than the 4 minutes they were given and leave the stage at its line. The stage is bound by processor time: the logic check's long runs took 745 to 794 s beside the benches in the first three runs, against 490 to 523 s before, even where they held their cores at the lower priority. The window's 28 strike times at least once each, the kit latch's own search in each bench, and the 1% resolution are what remain of the benches' time, and none of them was cut.
     - The stage times that ``.ci/run`` prints.
   * - 43
     - The decks of the guard-delay, critical-charge and strike benches never set ngspice's thread count, so ngspice evaluated the devices in two threads. A run of the strike slice took 0.65 s alone and 0.67 s four at a time, but 10 to 21 s each eight at a time, in the process pool of one run per core.
     - high
     - Every deck of those benches sets ``num_threads=1``, as the characteriser's and the array benches' decks did. Eight runs at once then took 1.0 s.
     - ``tests/test_strike.py`` (the models of a corner and signoff's header both come with one thread, and the decks of the slice and of the critical-charge bench carry it), and each bench's own count of runs and seconds.
   * - 44
     - The kit-cell word slice set the kit latch's output Q alone at the start, as it does for the exlatch bit, where Q_N is the storage node. In sg13g2_dlhq_1, Q is driven from qint_b, so the operating point put qint where it settled and both bits ended at 0 in the run without a strike.
     - medium
     - The slice sets qint and qint_b of each kit latch beside Q. The bench stops when the run without a strike does not end with the word's data.
     - ``make kit-word``, whose run without a strike must keep the word.
   * - 45
     - 8 fF on Q_N, the storage node, lost writes at the stated setup and W pulse, searched with 1 fF while 0.3 pF was allowed.
     - high
     - Also searched at 0.01 pF, now Q_N's max_capacitance.
     - The check between points, loaded.
   * - 46
     - Inside the extracted register files the bits' guard delay reached 79.5 ps (depth 2) and 149.9 ps (depth 4) at the typical corner, past 75 and 140 ps.
     - medium
     - Buffered data columns, and read drivers mirrored beside Q_N.
     - ``make array-guard``.
   * - 47
     - Q_N's max_capacitance of 0.01 pF allows loads at which the lone bit's guard delay leaves its window at the typical corner: from about 8.3 fF at depth 2, and 77.6 ps (depth 2) and 140.5 ps (depth 4) at 10 fF.
     - low
     - None. The max_capacitance must cover the read driver's A and 3 fF of wire for the setup and pulse searches. The register files keep Y's wire short, and the guide Hardening study gives the lone bit's figures under load.
     - ``make array-guard`` for the register files. A user's own load on Q_N is not checked.
   * - 48
     - The guide 8x8 register file set the exlatch arrays 0.15 to 0.26 ns ahead of the kit-cell array in a read and 23% to 26% below it in the energy of a read, from static timing, where the kit-cell array is timed with the kit's libraries and the exlatch arrays with the project's. In ngspice runs of the three extracted arrays the lead is 19 to 53 ps, the energy of a read lies between 3% below and 4% above the kit-cell array's, and every energy of the table lies 11% to 59% above what ngspice gives.
     - low
     - The guide says that the columns do not compare like for like, that the energies are static-timing estimates, and gives the ngspice figures beside them. The arrays are not changed.
     - The ngspice runs that the guide names, outside ``make test``. No test compares the energies of static timing with a second simulation.
   * - 49
     - At the guide's setups and 0.4 ns high phase, ngspice lost words where W fell short of the rail (slow) or a falling D missed its flip-flop (typical).
     - high
     - Setups with 20 ps added, high phase searched in ngspice.
     - ``make array-writes``, ``tests/test_array_writes.py``.
