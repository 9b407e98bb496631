"""Cell layout."""

# layout path of each cell; draw is kept for cells that lclayout cannot close
PATHS = {
    "exl_celem2_1": "lclayout",
    "exl_gglatch_d2_1": "lclayout",
    "exl_gglatch_d4_1": "lclayout",
}
DEFAULT_PATH = "lclayout"


def path_of(name: str) -> str:
    return PATHS.get(name, DEFAULT_PATH)
