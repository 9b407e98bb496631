Blocks
======

The block generator in ``exlatch/array/`` places exlatch cells in rows of the kit's CoreSite (0.48 um by 3.78 um) and has OpenROAD route them. It computes the position of every instance itself, so the bit columns of a block line up and a rebuild places each cell on the same site. OpenROAD then adds the supply grid and the block ports and routes the signal nets. KLayout streams the routed DEF into a GDS that holds every cell's own layout. Nothing that is routed is committed.

The first block that it builds is the sampler, which holds one instance or more of every row cell of the library and which signoff's routed check judges. The same generator builds the 8x8 register files (doc/array.rst), with the same script and the same routing settings.

Building the sampler
--------------------

``make`` builds the sampler after the cells, and ``make test`` builds it again from source before signoff runs. To build it on its own from cells that are already built, you run:

.. code-block:: sh

   exlatch block

The command reads the row cells from ``signoff/exlatch.toml``, so a cell that is added there joins the sampler at the next build without a change to any script. A cell with ``row = false`` is left out. Each cell's LEF and GDS are found by the ``lef`` and ``layout`` patterns of the same file. A cell whose LEF is missing, a LEF with no SIZE, a cell that is not one row high, or a configured cell that no instance uses stops the command with a message and exit status 2, before OpenROAD runs. ``--plan-only`` writes the netlist and the script and runs no tool.

The files go to ``build/block/exlatch_sampler/``:

=============================  =====================================================
File                           Contents
=============================  =====================================================
exlatch_sampler.v              structural Verilog, one instance per cell
exlatch_sampler.tcl            floorplan and fixed placements, which then source
                               the common script ``exlatch/array/place_route.tcl``
exlatch_sampler.odb, .def      placed and routed database
exlatch_sampler.gds            streamed layout with the cells' GDS merged
exlatch_sampler.openroad.log   OpenROAD's log
=============================  =====================================================

Rows and placement
------------------

A cell that has the pins D, W and W_N is a storage bit. Each bit cell gets a word row of eight bits, which share W and W_N as the word lines of one word do, while each bit has its own D and Q_N. Every other row cell is placed once, in rows after the words that are never wider than the widest word. Each free pin of these cells is routed to a port of its own.

Cells abut from the left edge of the core. A cell whose width is not a whole number of sites takes the next whole number, so every cell starts on a site boundary. Odd rows are mirrored about the x axis (orientation MX, or FS in DEF), so two neighbouring rows share one rail. The core starts 4.8 um and two rows in from the die edge, which leaves room for the ports.

=============  ===========================  ============  ===========================
Row            Cells                        Orientation   Ports
=============  ===========================  ============  ===========================
0              8 x exl_gglatch_d2_1         R0            gglatch_d2_W, _W_N, _D0 to
                                                          _D7, _Q_N0 to _Q_N7
1              8 x exl_gglatch_d4_1         MX            gglatch_d4_W, _W_N, _D0 to
                                                          _D7, _Q_N0 to _Q_N7
2              exl_celem2_1, exl_wcgate_1,  R0            the free pins of each cell,
               exl_wldrv_1, exl_rdrv_1,                   as celem2_0_A
               exl_tap_1, exl_fill_1,
               exl_fill_2, exl_fill_4
=============  ===========================  ============  ===========================

Supply and routing
------------------

The cells' VDD and VSS rails are joined by 0.44 um Metal1 rails along each row. Pairs of 0.84 um Metal4 straps, VDD and VSS 1.2 um apart, cross the rows every 14.4 um and reach the die edge, where they are the block's VDD and VSS pins. Via stacks join each strap to every rail of its net. Signal ports sit on the die edge on Metal2 (top and bottom) and Metal3 (left and right).

Signals are routed on Metal2 to Metal5 on tracks of 0.48 um in x and 0.42 um in y. Global routing runs at most 30 congestion iterations and detailed routing at most 40 iterations, with the fixed seed 17, so that a rebuild gives the same wires. The router reaches each Metal1 pin through a Via1 and stacks a Via2 on it. ``exlatch lef`` therefore refuses a cell in which some signal pin has no spot for a Via1 whose Metal2 pad, and the Metal2 patch that the router adds to meet M2.d, keep 0.21 um (M2.b) from the cell's own Metal2 (doc/cells.rst, section Layout paths).

The routed sampler
------------------

.. image:: sampler.png
   :alt: The routed sampler block

The picture was made by ``python -m exlatch.array.picture build/block/exlatch_sampler/exlatch_sampler.gds doc/sampler.png --width 1000 --height 460`` from the GDS that the clean-clone ``.ci/run`` of commit 243bf6c built. The die is 67.2 um by 26.46 um and the core 57.6 um by 11.34 um. The bottom row holds the depth-2 word, the middle row the mirrored depth-4 word, and the top row the C-element, the clock gate, the two drivers, the tap and the three fill cells.

In the same run the four place-and-route runs (the sampler and the three arrays) took 89 s side by side on 8 cores, and detailed routing left no violation in any of them. ``signoff run signoff/exlatch.toml`` passed its routed check: every row cell is used as now drawn, the devices of the block match in LVS, and the kit's KLayout deck finds no violation in the block's GDS. signoff does not judge the block's timing, antennas or metal density, and the project does not check them either.
