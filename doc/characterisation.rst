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

Setup and hold of D are taken against the falling edge of W (with W_N rising), on a 4 by 4 table of W slew by D slew (0.0186, 0.51636, 1.263 and 2.5074 ns, the kit's constraint grid). Each is found by bisection with 12 steps between a failing and a working end, and both ends are simulated first, so an answer outside the range stops the command.

- Setup is the least time from D to the closing edge of W at which the bit stores the new value, with Q_N ending within 10% of its rail.
- Hold is the least time from the closing edge of W to D at which the bit keeps the old value, with Q_N ending within 10% of its rail and never moving more than half the swing.

Both are measured for a rising and a falling D. A hold below zero means that D may change that long before W closes, because the C-element restores the old value once W is low.

The clock gate's EN has its setup and hold against the rising edge of CLK on the same grid. Setup with a rising EN must let GCLK rise with CLK, and setup with a falling EN must keep GCLK within half the swing of 0 throughout. Hold with a rising EN must keep GCLK low throughout, and hold with a falling EN must leave GCLK high at the end of the run. The clock gate has no pulse-width table.

The minimum pulse width of W is the least high pulse, from 50% to 50%, that writes the other value into the bit, found by the same bisection for each W slew. It is measured for writing 0 and for writing 1, and the larger is stated. Where the shortest pulse that the ramp allows already writes, that pulse is stated.

Capacitance, leakage and energy
-------------------------------

Each has its own runs. The Z pin of the read driver is measured with the driver off, as a three-state pin must be. A source moves Z from 0 to the supply and back with OE low and OE_N high, at each level of A, and the charge over the swing is stated, the greatest for each edge. An input pin's capacitance is the charge that its source gives over a 50 ps edge, with the standing current taken off, divided by the swing. It is measured on rising and falling edges, with and without the output switching, and the greatest is stated. D of a bit draws about five times more charge while W is high, when it drives the storage node through the write transmission gate, than while W is low, so its capacitance is the transparent figure.

Leakage is measured in six states of each cell. A transient reaches the state, and a DC solution that starts from its last node voltages gives the power that every source delivers. The cell's figure is the mean of the states.

Switching energy is the energy drawn from VDD from the start of the input edge to the end of the run, with the standing current taken off. For a rising output, the energy that charging the load takes from the supply (the load times the square of the supply) is subtracted, so the tables hold the cell's internal energy. The tables use the 5 by 5 grid.

Run time
--------

Both corners of the three earlier cells take 776 measurements. The characterise stage took 380 s and 451 s on 8 cores in the ``.ci/run`` of commits 56d2195 and 0a992c2. With the clock gate and the two drivers it took 692 s on 8 cores, run on its own from the extracted cells of commit 508bb64. The setup and hold searches take most of it, and the clock gate's alone take about two minutes at each corner.
