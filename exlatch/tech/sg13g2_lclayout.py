# lclayout technology for IHP SG13G2

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# Units are nanometres. Rule names are those of the SG13G2 layout rules.
kit = "ihp-sg13g2"
db_unit = 1e-9
transistor_channel_width_sizing = 1.0

# the block router's Metal2 patch, as the pin check of the LEF writer takes it
from exlatch.abstract import METAL2_PATCH_NM

# kit layers
from exlatch.layers import (ACTIV, BOUNDARY as PR_BOUNDARY, CONT, GATPOLY, METAL1, METAL1_PIN,
                            METAL1_TEXT, METAL2, NWELL, PSD, VIA1)

# Scratch layers between lclayout and the post-processing. They are never
# left in a finished cell.
SCRATCH_PDIFFUSION = (1000, 1)
SCRATCH_NDIFFUSION = (1000, 2)
SCRATCH_LABEL = (1000, 3)
SCRATCH_LABEL_METAL2 = (1000, 4)
SCRATCH_BOUNDARY = (1000, 5)

# The diffusions are written twice, as Activ and as a scratch layer, so the
# post-processing can tell pMOS from nMOS diffusion and draw pSD over it.
# lclayout's wells, taps and pins are dropped, because the post-processing
# draws the kit's row template instead.
output_map = {
    l_ndiffusion: [ACTIV, SCRATCH_NDIFFUSION],
    l_pdiffusion: [ACTIV, SCRATCH_PDIFFUSION],
    l_poly: GATPOLY,
    l_ndiff_contact: CONT,
    l_pdiff_contact: CONT,
    l_poly_contact: CONT,
    l_metal1: METAL1,
    l_metal1_label: SCRATCH_LABEL,
    l_via1: VIA1,
    l_metal2: METAL2,
    l_metal2_label: SCRATCH_LABEL_METAL2,
    l_abutment_box: SCRATCH_BOUNDARY,
}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# row template
unit_cell_height = 3780
site_width = 480
power_rail_width = 440
power_layer = [l_metal1]
pin_layer = l_metal1

# Contacted gate pitch: a 130 gate, Cnt.f 110 on both sides and a 160
# contact need 510, so the gates sit on a 520 pitch.
unit_cell_width = 520
gate_length = 130
gate_length_nmos = 130
gate_length_pmos = 130
gate_extension = 180
minimum_gate_width_nfet = 150
minimum_gate_width_pfet = 150

# Diffusion starts 480 from each rail line. That keeps the NFET gate 300 from
# the pSD of the substrate tie (pSD.j), the PFET gate 300 inside the pSD that
# ends 180 below the NWell tie (pSD.i), and the gate end caps 70 from the tie
# Activ (Gat.d).
transistor_offset_y = 480

# routing grid
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 170
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 630

# Horizontal tracks. lclayout appends the contact rows of every transistor to
# this list in place, so the driver loads a fresh copy for each cell.
grid_ys = [0, 630, 800, 970, 1140, 1310, 1480, 1650, 1820, 1990, 2160, 2330, 2500, 2670,
           2840, 2980, 3150, 3780]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

wire_width = {
    l_poly: 130,
    l_metal1: 160,
    l_metal2: 200,
}
wire_width_horizontal = {
    l_poly: 130,
    l_metal1: 160,
    l_metal2: 200,
}

via_size = {
    l_ndiff_contact: 160,
    l_pdiff_contact: 160,
    l_poly_contact: 160,
    l_via1: 190,
}

minimum_width = {
    l_ndiffusion: 150,
    l_pdiffusion: 150,
    l_poly: 130,
    l_metal1: 160,
    l_metal2: 200,
}

# lclayout counts a routing node exactly at the spacing margin as a conflict.
# Every node lies on a 10 nm grid, so one nanometre less than each rule
# leaves the margin itself usable and still draws at least the rule.
RULE_MARGIN = 1

min_spacing = {
    (l_ndiffusion, l_ndiffusion): 210 - RULE_MARGIN,
    (l_pdiffusion, l_pdiffusion): 210 - RULE_MARGIN,
    (l_ndiffusion, l_pdiffusion): 210 - RULE_MARGIN,
    # PWell is whatever NWell does not cover (section 4.2), so no gap is needed.
    (l_nwell, l_pwell): 0,
    (l_nwell, l_nwell): 620,
    (l_poly, l_poly): 180 - RULE_MARGIN,
    (l_poly, l_ndiffusion): 70 - RULE_MARGIN,
    (l_poly, l_pdiffusion): 70 - RULE_MARGIN,
    (l_poly, l_ndiff_contact): 110 - RULE_MARGIN,
    (l_poly, l_pdiff_contact): 110 - RULE_MARGIN,
    (l_poly_contact, l_ndiffusion): 140 - RULE_MARGIN,
    (l_poly_contact, l_pdiffusion): 140 - RULE_MARGIN,
    (l_ndiff_contact, l_ndiff_contact): 180 - RULE_MARGIN,
    (l_pdiff_contact, l_pdiff_contact): 180 - RULE_MARGIN,
    (l_poly_contact, l_poly_contact): 180 - RULE_MARGIN,
    (l_ndiff_contact, l_poly_contact): 180 - RULE_MARGIN,
    (l_pdiff_contact, l_poly_contact): 180 - RULE_MARGIN,
    # M1.b is 180, but lclayout spaces a via pad as if it were a wire. A contact
    # pad is 50 wider than a wire on each side and a Via1 pad 75, so 230 keeps
    # any two pads 180 apart.
    (l_metal1, l_metal1): 230 - RULE_MARGIN,
    (l_via1, l_via1): 220 - RULE_MARGIN,
    (l_metal2, l_metal2): 210 - RULE_MARGIN,
    # Metal2 keeps half its spacing inside the outline, clear of the rails'
    # neighbours, which lclayout models as these border layers.
    (l_metal2, l_border_vertical): 105,
    (l_metal2, l_border_horizontal): 105,
}

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70,
    (l_pdiffusion, l_pdiff_contact): 70,
    (l_poly, l_poly_contact): 70,
    # M1.c1 end cap on every side, so no corner needs a second look
    (l_metal1, l_ndiff_contact): 50,
    (l_metal1, l_pdiff_contact): 50,
    (l_metal1, l_poly_contact): 50,
    # 60 rather than V1.c1's 50 makes a lone Via1 pad meet M1.d
    (l_metal1, l_via1): 60,
    (l_metal2, l_via1): 50,
    (l_nwell, l_pdiffusion): 310,
    (l_pwell, l_ndiffusion): 310,
    # tie implants around their contacts (pSD.c1 plus Cnt.c)
    (l_nplus, l_ndiff_contact): 70,
    (l_pplus, l_pdiff_contact): 70,
}

minimum_notch = {
    l_ndiffusion: 210,
    l_pdiffusion: 210,
    l_poly: 180,
    l_metal1: 180,
    l_metal2: 210,
    l_nwell: 620,
}

# Area rules in nm2 (Act.d, Gat.e, M1.d, Mn.d)
min_area = {
    l_ndiffusion: 122000,
    l_pdiffusion: 122000,
    l_poly: 90000,
    l_metal1: 90000,
    l_metal2: 144000,
}

connectable_layers = {l_nwell, l_pwell}
minimum_pin_width = 160

# Router costs. lclayout divides every edge weight by the mean weight and adds
# a node cost near 0.5, so only the ratios matter. A Metal1 step costs about a
# hundredth of a Metal2 step, and Via1 as much as a long Metal1 detour.
orientation_change_penalty = 3
weights_horizontal = {
    l_poly: 0.03,
    l_metal1: 0.01,
    l_metal2: 1.0,
}
weights_vertical = {
    l_poly: 0.03,
    l_metal1: 0.01,
    l_metal2: 1.0,
}
via_weights = {
    (l_metal1, l_ndiffusion): 5,
    (l_metal1, l_pdiffusion): 5,
    (l_metal1, l_poly): 5,
    (l_metal1, l_metal2): 1000,
    (l_metal1, l_nplus): 5,
    (l_metal1, l_pplus): 5,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# spacing the post-processing keeps when it lengthens a small shape (M1.b, Mn.b)
METAL1_SPACE = 180
METAL2_SPACE = 210

# Via1 landing kept free at each signal pin for the block router, as half sizes
# of the Metal1 and Metal2 around a Via1 (Via1_XY and Via1_YY). The block router
# meets M2.d with a patch that runs up or down from the via along Metal2's
# vertical direction, so that strip is kept free too, as the pin check asks.
# Via1 nodes of two nets keep 500 apart, because lclayout gives via layers no
# spacing of their own and two pads at 480 broke M1.b and M2.b.
landing_metal1_pad = (145, 105)
landing_metal2_pad = (100, 145)
landing_metal2_reach = METAL2_PATCH_NM
via1_clearance = 500

# Row conventions of sg13g2_stdcell, drawn by the post-processing: the tie
# Activ under each rail, pSD over the substrate tie and over the pMOS half,
# and an NWell that reaches 240 past each side and 390 above the cell.
tie_activ_half_height = 150
tie_contact_pitch = site_width
psd_side_extension = 70
psd_tie_half_height = 180
psd_pmos_bottom = 1760
psd_pmos_top = 3600
nwell_side_extension = 240
nwell_bottom = 1750
nwell_top = 4170
