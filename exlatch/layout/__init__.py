"""Cell layout."""

# Layout path of each cell. lclayout's layouts of the first three route their inner
# nets on Metal2 over most signal pins, which leaves the block router no Via1
# landing, so they are drawn with klayout.db, and so are the drivers and the clock
# gate. The tap and fills have no transistors for lclayout to place.
PATHS = {
    "exl_celem2_1": "draw",
    "exl_gglatch_d2_1": "draw",
    "exl_gglatch_d4_1": "draw",
    "exl_wcgate_1": "draw",
    "exl_wldrv_1": "draw",
    "exl_rdrv_1": "draw",
    "exl_tap_1": "draw",
    "exl_fill_1": "draw",
    "exl_fill_2": "draw",
    "exl_fill_4": "draw",
}
DEFAULT_PATH = "lclayout"


def path_of(name: str) -> str:
    return PATHS.get(name, DEFAULT_PATH)
