# Block generator test configuration: three row cells, a block and a fill
include = "signoff/exlatch.limits.toml"

[library]
cells = ["exl_testbit_1", "exl_testgate_1", "exl_testfill_1", "exl_testblock_1"]
layout = "tests/cases/array/{cell}.gds"
schematic = "tests/cases/array/{cell}.spice"
lef = ["tests/cases/array/{cell}.lef"]

[[cell]]
name = "exl_testblock_1"
row = false

[[cell]]
name = "exl_testodd_1"
