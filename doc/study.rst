Hardening study
===============

The bit filters a single-event transient because its clocked C-element sees the output Y (the port Q_N) directly and through a chain of inverters as YD. A pulse on Y that is shorter than the delay from Y to YD finds the two C-element inputs in disagreement, so the C-element holds X and the bit keeps its value. That delay is the guard delay, and the specification holds it at both depths and both corners.

Guard delay
-----------

The guard-delay bench simulates the extracted bit in ngspice during a write. W is high and W_N low, and D rises at 1 ns and falls at 3 ns with 20 ps edges, so Y falls and then rises. The bench measures the delay from Y to YD at 50% of VDD for each edge of YD, with the chain loaded by the C-element as drawn. It prints four figures:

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

==========  ===============  =======  =======  ================================
Bit         Corner           Rise     Fall     Specification
==========  ===============  =======  =======  ================================
depth 2     typ_1p20V_25C    61.3 ps  62.5 ps  both edges from 55 ps to 75 ps
depth 2     slow_1p08V_125C  99.4 ps  101.6 ps both edges from 55 ps to 140 ps
depth 4     typ_1p20V_25C    123.7 ps 124.9 ps both edges from 110 ps to 140 ps
depth 4     slow_1p08V_125C  201.0 ps 203.1 ps both edges from 110 ps to 260 ps
==========  ===============  =======  =======  ================================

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

Planted fault
-------------

``tests/faults/drop_delay_inverter.patch`` removes the first inverter of the chain that the generator builds. signoff's faults check applies it to a copy of the project, rebuilds only the depth-4 bit with ``make bit-d4`` (its schematic, layout and extraction), and requires that the row guard_low_d4 then fails. The depth-4 bit keeps three stages, YD turns against Y, and the bench prints 0 for both edges.
