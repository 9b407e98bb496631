Cells
=====

Every cell is 3.78 um high on the kit's CoreSite (0.48 um by 3.78 um), so it abuts sg13g2_stdcell cells and shares their rails. VDD runs along the top edge and VSS along the bottom edge, 0.44 um wide on Metal1. The substrate and well ties sit under the rails, as in the kit's cells, so no cell needs a tap cell. Signal pins are on Metal1. Metal2 is used inside a cell only where Metal1 cannot close a net, and the LEF covers it with an obstruction.

Sizes
-----

The figures below come from ``make test`` on commit fb3b00e, with the areas taken from the cell boundary as signoff's lvs check reports them.

================  ==============  ===========  ==========  ============
Cell              Size (um)       Area (um2)   Devices     Layout path
================  ==============  ===========  ==========  ============
exl_celem2_1      4.32 x 3.78     16.33        12          lclayout
exl_gglatch_d2_1  5.28 x 3.78     19.96        14          lclayout
exl_gglatch_d4_1  7.20 x 3.78     27.22        18          lclayout
================  ==============  ===========  ==========  ============

The specification allows 24.0 um2 for the depth-2 bit and 28.0 um2 for the depth-4 bit. Beside them, sg13g2_dlhq_1 measures 8.16 um by 3.78 um (30.845 um2), so the depth-2 bit takes 0.65 and the depth-4 bit 0.88 of its area. Note that the depth-4 bit has 0.78 um2 in hand, which is less than one more gate column, so a change of its schematic that needs another column will break the area row.

Layout paths
------------

Every cell is placed and routed by lclayout 0.0.18 with the project's SG13G2 technology file (``exlatch/tech/sg13g2_lclayout.py``) on a 0.52 um gate pitch, and then brought to a whole number of sites by the post-processing in ``exlatch/layout/finish.py``. lclayout gives all three cells clean in the kit's DRC and LVS, so the drawn path is not used for any of them.

The drawn path (``exlatch/layout/draw.py``) draws a cell with klayout.db on the same pitch and rules. It gives the same three cells clean as well, at the same sizes, and it is kept for a cell that lclayout cannot close. ``python -m exlatch.layout --path draw`` builds with it, and the table in ``exlatch/layout/__init__.py`` sets the path of each cell.

The device order is computed from each device's role at every build, and lclayout is handed a placement file written from it. In the bit, the drains on Q_N (the node called Y in the study) sit at the left end and the drains on YD at the right end. Every cell uses some Metal2, because lclayout did not finish a Metal1-only route of the C-element or the depth-2 bit within 200 router iterations.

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
every cell          VDD, VSS     supply     rails
==================  ===========  =========  =========================================

The C-element holds Y through a conditional keeper. An inverter drives YB from Y, and each keeper stack passes through a device on A and one on B in parallel, so it is cut off exactly when both inputs drive Y the other way. The keeper therefore never fights the main stacks, and its 0.30 um devices set only how fast Y recovers after a disturbance.

W and W_N must be driven as a complementary pair. While W is high the bit follows D. While W is low the clocked C-element holds the stored value, and the on-state clock device sits between the two off-state devices of each stack.
