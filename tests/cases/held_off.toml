# A test configuration, not a sign-off one: it runs the held-off case of design review DR-4 through
# signoff's simulator (header, corner and cells as in signoff/jinvo.toml). tests/held_off.sh uses it.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test configuration with one deck and no rows"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["ring", "bias", "d2s"]
schematic = "cells/{cell}.spice"

[spice]
include = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]

[[bench]]
name = "held_off"
deck = "tests/cases/tb_vco_held_off.sp"
