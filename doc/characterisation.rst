Characterisation
================

The Liberty libraries are measured in ngspice on the netlists that ``signoff extract`` writes into ``build/extracted``. These are flat netlists with the wiring capacitance of the layout, and they are the very netlists that signoff simulates again when it checks the libraries. Each corner of the specification takes the kit's ``cornerMOSlv.lib`` section of its process (``mos_tt`` or ``mos_ss``), its supply on VDD and its temperature.

=================  =======  ======  ============  ==============================================
Corner             Process  VDD     Temperature   Library
=================  =======  ======  ============  ==============================================
typ_1p20V_25C      tt       1.20 V  25 C          build/lib/typ_1p20V_25C/exlatch_typ_1p20V_25C.lib
slow_1p08V_125C    ss       1.08 V  125 C         build/lib/slow_1p08V_125C/exlatch_slow_1p08V_125C.lib
=================  =======  ======  ============  ==============================================

Running it
----------

``make`` extracts the cells and characterises them after layout, and ``make test`` does the same from a clean build. To characterise cells that are already extracted, you run:

.. code-block:: sh

   exlatch characterise --cell exl_gglatch_d2_1 --corner typ_1p20V_25C --out build/lib

A missing extracted netlist, a corner that the specification does not name or a cell with no characterisation stops the command with a message and exit status 2, before any simulation. Any ngspice run that fails, prints an error or leaves a waveform that cannot give its figure stops the command with exit status 1 and a message that names the run. Every run has its own folder under ``build/characterise/CORNER/CELL/``, with its deck, its log and its waveforms, and each ngspice process runs one thread. A process pool with one worker per core shares the runs.

Delays and slews
----------------

Input pins are driven by ideal sources with a straight ramp from rail to rail. The table slew is the time from 20% to 80% of the swing, so the ramp takes the slew divided by 0.6. Delays run from 50% of the input to 50% of the output, and output slews from 20% to 80%. The output drives a capacitor to ground.

Before each measured edge, the inputs walk from a DC operating point through the vectors that set up the start state, 2 ns apart plus 25 ns per pF of load, with 50 ps edges. The output must sit at the other rail before the edge, or the run fails. The tables are 5 by 5, taken from the kit's own grid for single-drive cells:

================  ==============================================
Axis              Points
================  ==============================================
Input slew (ns)   0.0186, 0.0966, 0.3294, 1.263, 2.5074
Load (pF)         0.001, 0.0234, 0.0648, 0.18, 0.3
================  ==============================================

Where a delay bends, points are added. A middle point that lies more than 10% of its value off the straight line through its two neighbours is a bend. On each axis the sharpest bend over all delay tables of the cell adds the two midpoints on either side of it, and every arc of the cell is then simulated at the new rows and columns. On the C-element and the bits the sharpest bends lie at 0.3294 ns and at 0.0234 pF, where a slow input edge overlaps the output edge, so every delay and slew table has 7 by 7 points. The clock gate and the word-line driver bend at 0.3294 ns alone and get 7 by 5 tables. The read driver bends at 1.263 ns and at 0.0234 pF and gets 7 by 7.

Every arc has exactly one side state:

================  ==========  ====================  ====================================================
Cell              Arc         Timing type           Start state, then the edge
================  ==========  ====================  ====================================================
exl_gglatch_d*_1  D to Q_N    combinational         W high, D at the old value, then D moves
exl_gglatch_d*_1  W to Q_N    rising_edge           W low, the other value stored, D at the new value, then W rises and W_N falls
exl_celem2_1      A to Y      combinational         B at the new value with Y holding the old, then A moves
exl_celem2_1      B to Y      combinational         A at the new value with Y holding the old, then B moves
exl_wcgate_1      CLK to GCLK combinational         EN latched high, then CLK moves
exl_wldrv_1       A to W      combinational         A at the old value, then A moves
exl_wldrv_1       A to W_N    combinational         A at the old value, then A moves
exl_rdrv_1        A to Z      combinational         OE high and OE_N low, then A moves
exl_rdrv_1        OE to Z     three_state_enable    Z driven to the other rail and released, A at the new value, then OE rises and OE_N falls
exl_rdrv_1        OE to Z     three_state_disable   Z held at half the supply, then OE falls and OE_N rises
================  ==========  ====================  ====================================================

Both outputs of the word-line driver carry the table's load while either is measured, as they do in a word row. One edge of A moves both outputs, so the energy that it draws, less the load's share of each rising output, is split equally between the two internal power groups.

The read driver's enable arc starts with Z at the rail opposite to where it goes. The run enables the driver with A at the other level, disables it and then sets A, each a step apart, so Z floats at its old level when OE rises. The disable arc has no output edge to time, because a released Z only drifts. Z is therefore held by an ideal source at half the supply while OE falls, and the delay runs from the 50% point of OE to the time when the current that the cell takes through Z falls to 10% of its enabled value. The transition is the time that current takes from 90% to 10%. With Z held, neither figure depends on the load, so the disable tables are indexed by the input slew alone. At slow slews the current falls below 10% before OE reaches its 50% point, because the enable device is cut off within about half the supply, so the disable delay is negative there. signoff does not simulate disable arcs. ``tests/test_characterise.py`` checks the delay against a DC sweep of OE on the same netlist, which gives the OE voltage where the current is 10% of its enabled value, turned into a time on a ramp ten times slower than the slowest table slew. On the table's own slowest ramp the transient lags the sweep by a constant 13 to 22 ps, which the longer ramp makes small.

Setup, hold and pulse width
---------------------------

Setup and hold of D are taken against the falling edge of W (with W_N rising), and those of the clock gate's EN against the rising edge of CLK. The bits also have a least high pulse of W. Each of these figures is the time at which the output's delay has grown by 10% over its value with the data well clear of the clock edge, or at which the output fails, whichever comes first, as library characterisers customarily define them. On the legal side of a stated figure, the output therefore comes at most 10% later than it does with the data well clear, at the table points and at the points of the check below.

Q_N of a bit is its storage node Y. When W falls, the C-element restores X from Y and YD, so Y must have followed the new data by then, and a heavier load on Q_N needs the data earlier. The library therefore lets Q_N drive at most 0.01 pF (its max_capacitance), one read driver and its wire with room to spare, and every search of a bit runs twice, with 1 fF and with 0.01 pF on Q_N. The later of the two figures is stated. In the libraries in ``views/lib`` the loaded search gives the later setup and pulse width, which it lengthens by 16% to 25% at the fastest slews (the depth-2 bit's setup of a rising D from 57.9 ps to 69.2 ps at the typical corner and from 85.8 ps to 107.0 ps at the slow one), and the light search gives the later hold. The other cells drive no storage node from an output, so their searches run with 1 fF alone.

=========================  ======  =============================================================  ==================
Figure                     Output  The output must                                                Delay timed from
=========================  ======  =============================================================  ==================
Setup of D (bits)          Q_N     take the new value                                             D
Hold of D (bits)           Q_N     keep the old value, moving no more than 10% of the swing
Setup of EN rising         GCLK    rise with CLK                                                  CLK
Setup of EN falling        GCLK    stay low, moving no more than 10% of the swing
Hold of EN rising          GCLK    stay low, moving no more than 10% of the swing
Hold of EN falling         GCLK    rise with CLK                                                  CLK
Least W high pulse (bits)  Q_N     take the new value                                             W rising
=========================  ======  =============================================================  ==================

An output that must move fails when it ends more than 10% of the swing from its rail, or when it crosses back through half the supply after its edge. Its reference delay is taken with the data 1.5 ns clear of the clock, counted from the end of one ramp to the start of the other, and that of the pulse width with a pulse 1.5 ns longer than its ramp. Each figure is stated for a rising and a falling D or EN, and the pulse width for writing 0 and writing 1, of which the larger is stated.

A criterion that asks only for the right final level puts each figure at the very edge of capture. A second simulation of the extracted clock gate, with 30 ps slews on CLK and EN, gives cases that such a criterion passes, and the libraries put all four on the illegal side, which ``tests/test_constraints.py`` checks on the committed libraries at the same slews:

============================================  ====================================================
Case                                          Simulation
============================================  ====================================================
EN rising 45 ps before CLK, typical corner    GCLK stays low for that cycle
EN rising 50 ps before CLK, typical corner    GCLK rises 185 ps after CLK instead of 79 ps
EN falling 20 ps before CLK, typical corner   GCLK is 109 ps late
EN falling 30 ps before CLK, slow corner      GCLK is 216 ps late and its pulse 843 ps, not 1048 ps
============================================  ====================================================

Each stated figure is the search's limit plus a guard of 2 ps and 1% of the limit. A timer reads these tables between their points, and at a capture boundary the cell turns from working to failing within a fraction of a ps. A window search between two points can put the limit up to 2.8 ps beyond the interpolated value, which the guard covers.

Search
~~~~~~

One search for each edge of D or EN gives both its setup and its hold. Each trial puts the data edge at some time against the clock edge (50% points), and setup works up to a limit while hold works from a later one. No trial can pass both, because the two expect opposite output levels. The search starts with the data 1.5 ns plus the mean of the two ramps before and after the clock, which must pass setup and hold respectively and also give the reference delays. It then bisects the wider of the two open intervals, so that its first trials narrow both, until each is 1/4096 of the range (0.75 ps at the fastest slews and 2.8 ps at the slowest). The working end of each interval is stated. A trial that contradicts an earlier one (setup passing later than where it failed, or hold failing later than where it passed) stops the command with an error. The pulse width is found by 12-step bisection between no pulse and 1.5 ns more than the ramp. A pulse narrower than its ramp turns back where its two ramps meet, short of the rail, so at slow slews the least width lies below the ramp time (0.89 ns at 2.5 ns slew at the slow corner, a pulse that peaks at 0.6 of the supply).

Every search runs in one ngspice process that is fed through its pipe, so the models are read once. Each trial sets new waveforms on the inputs and runs its own transient, which starts its first edge 0.3 ns after the DC solution (the bits' pulses walk to their start state in 1 ns steps) and stops 1 ns after the last ramp has ended. A trial judges only levels and crossings of half the supply, so its time step may grow to 100 ps between edges. On six searches of the clock gate at the slow corner, 100 ps gave the same figures as 20 ps, and on four searches of the depth-2 bit at the typical corner, 50 ps and 200 ps both gave figures within 0.5 ps of those with 20 ps.

Grid
~~~~

Constraint and pulse-width tables start from the slews 0.0186, 0.05, 0.1, 0.51636, 1.263 and 2.5074 ns on both axes, the kit's constraint grid with two points added where the arrays' clock and enable slews lie. As for the delays, a middle point that lies more than 10% of its value off the line through its neighbours is a bend, but for a constraint it must also lie more than 2 ps off, because a share of a value near zero means nothing. On each axis the sharpest bend over a cell's constraint tables adds the midpoints on either side of it, and every constraint of the cell is then searched at the new rows and columns. The pulse-width table takes its own bends. In the libraries in ``views/lib`` every table is 8 by 8:

================  ===============  =====================================  =====================================  ====================
Cell              Corner           Slews added, related pin               Slews added, constrained pin           Pulse slews added
================  ===============  =====================================  =====================================  ====================
exl_gglatch_d*_1  typ_1p20V_25C    0.075, 0.30818                         0.30818, 0.88968                       0.30818, 0.88968
exl_gglatch_d*_1  slow_1p08V_125C  0.30818, 0.88968                       0.30818, 0.88968                       0.30818, 0.88968
exl_wcgate_1      typ_1p20V_25C    0.30818, 0.88968                       0.30818, 0.88968                       none
exl_wcgate_1      slow_1p08V_125C  0.075, 0.30818                         0.075, 0.30818                         none
================  ===============  =====================================  =====================================  ====================

Check between points
~~~~~~~~~~~~~~~~~~~~

signoff simulates each constraint at one grid point only, so ``make test`` runs ``python -m exlatch.characterise.between`` on the libraries it has just built. It reads every setup, hold and pulse-width table of the bits and the clock gate at each corner at four points between table points, interpolated as a timer does, and tries the cell in ngspice at exactly that value, with a reference trial at the same slews. Each axis takes the middle of the table interval that holds one of these slews:

=================  ====================  ====================================================
Related pin (ns)   Constrained pin (ns)  Stands for
=================  ====================  ====================================================
0.03               0.03                  the clock and enable slews of the arrays, fast end
0.075              0.075                 the clock and enable slews of the arrays, slow end
0.075              0.35                  a column's D, driven by one flip-flop into eight bits
0.35               0.075                 a slow clock against fast data
=================  ====================  ====================================================

The pulse widths are tried near each of the three related-pin slews, once for writing 0 and once for writing 1.

Q_N of a bit is its storage node, so the load on Q_N is part of every capture. Each point of a bit is therefore tried a second time with Q_N at the largest load that the library allows on it, its max_capacitance, and never at less than the capacitance of the read driver's A pin plus 3 fF of wire. The extraction of the routed arrays puts 0.7 to 2.7 fF of wire between a bit and its read driver. With that load the check also tries each setup, hold and pulse-width table at its own entry for the fastest slews on both pins, where the write is shortest.

A point passes when the cell works there by the criterion above. A point that fails makes ``make test`` fail, unless it is listed in signoff/pending as ``between:CELL/CORNER/TIMING_TYPE/TABLE/PIN/near_SLEWS`` (``at_SLEWS`` for a table entry) with its figures, and a loaded point's key ends in ``/Q_N_LOADpF``. A listed point that passes fails the check too, so that the list stays true.

Known weaknesses
~~~~~~~~~~~~~~~~

With a slow W and a fast D, the 10% push-out of D to Q_N is reached while W has barely begun to fall, long before data is lost. In the review's simulation of the depth-2 bit at the typical corner, with a 2.5074 ns W slew and a 0.0186 ns D slew, D to Q_N grew from 66 ps to 72 ps with D 1.9 ns before W's 50% point, and the data was lost only with D 0.40 ns before it. The library states 1.91 ns there. This is what the criterion asks, because a timer that reads the D to Q_N arc would not see the slower write, but the figure is far more pessimistic than the data loss. In the arrays W comes from the word-line driver, whose output slew at its sized load of 0.035 pF is about 75 ps at the typical corner.

Capacitance, leakage and energy
-------------------------------

Each has its own runs. The Z pin of the read driver is measured with the driver off, as a three-state pin must be. A source moves Z from 0 to the supply and back with OE low and OE_N high, at each level of A, and the charge over the swing is stated, the greatest for each edge. An input pin's capacitance is the charge that its source gives over a 50 ps edge, with the standing current taken off, divided by the swing. It is measured on rising and falling edges, with and without the output switching, and the greatest is stated. D of a bit draws about five times more charge while W is high, when it drives the storage node through the write transmission gate, than while W is low, so its capacitance is the transparent figure.

Leakage is measured in six states of each cell. A transient reaches the state, and a DC solution that starts from its last node voltages gives the power that every source delivers. The cell's figure is the mean of the states.

Switching energy is the energy drawn from VDD from the start of the input edge to the end of the run, with the standing current taken off. For a rising output, the energy that charging the load takes from the supply (the load times the square of the supply) is subtracted, so the tables hold the cell's internal energy. The tables use the 5 by 5 grid.

Run time
--------

All six cells at both corners take 2264 measurements, most of them setup and hold searches, of which the bits run twice as many as the clock gate because each is searched at two loads. They took 364 s on 8 cores from the extracted cells of the clean-clone ``.ci/run`` of commit af15d0c with nothing else running, and the check between points took 9 s on its 204 points.
