"""Cell layout."""

import re

# Route iterations that lclayout may take on each cell before the path rule falls
# back to the drawn layout. The counts keep the layout stage and the fault build of
# the depth-4 bit short. The rule picks these paths on the release build. The
# lclayout width is that of its placement (columns plus one, at 0.52 um, brought to
# the site), and the last column is what exlatch layout --path lclayout
# --iterations 200 gave.
#
#   cell              path      count  lclayout  drawn    with 200 iterations
#   exl_celem2_1      draw      60     4.32 um   4.32 um  routed in 198
#   exl_gglatch_d2_1  draw      10     5.28 um   5.28 um  not routed
#   exl_gglatch_d4_1  draw      10     7.20 um   7.20 um  not routed
#   exl_wcgate_1      draw      10     5.76 um   5.76 um  not routed
#   exl_wldrv_1       draw      60     4.80 um   5.76 um  not routed
#   exl_rdrv_1        lclayout  60     3.36 um   3.84 um  routed in 19
ROUTE_ITERATIONS = {
    "exl_celem2_1": 60,
    "exl_wcgate_1": 10,
    "exl_wldrv_1": 60,
    "exl_rdrv_1": 60,
}
BIT_ITERATIONS = 10
DEFAULT_ITERATIONS = 60
BIT_NAME = re.compile(r"exl_gglatch_d\d+_1$")


def iterations_of(name: str) -> int:
    if BIT_NAME.match(name):
        return BIT_ITERATIONS
    return ROUTE_ITERATIONS.get(name, DEFAULT_ITERATIONS)
