# NORVA crossing corners of the drawn detector and pump: the static-phase bench at the skewed corners, both ends of
# the temperature range, on the pump's extraction (`make pex`) and the detector's (signoff's own), as
# signoff/norva.toml simulates them (design review R31). Not a sign-off configuration: it lives outside signoff/,
# so CI does not run it; `make crossings` runs it after tests/cases/crossings.toml and benches/crossings.py writes
# build/crossings_drawn/table.md.
kind = "models"
kit = "sky130"
name = "crossings_drawn"

[models]
no_liberty = "NORVA is an analog clock generator; this configuration only runs block benches at crossing corners"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.71
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.71
temp = 90

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.71
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.71
temp = 90

[library]
cells = ["norva_bias", "norva_pfd", "norva_cp", "norva_lf", "norva_vco", "norva_coil", "norva_div2", "norva_div16", "norva_obuf"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "norva_cp"
layout = "build/layout/norva_cp.gds"
extracted = "build/pex/norva_cp.spice"
parasitics = "c"

[[cell]]
name = "norva_pfd"
layout = "build/layout/norva_pfd.gds"
parasitics = "c"

[[bench]]
name = "spe"
deck = "benches/spe.sp"
# about 15 minutes a corner on a quiet core: a time-out, not an aim
minutes = 60
