# NORVA crossing corners: each block's shortest bench where the specification's ranges cross (make crossings).
# Not a sign-off configuration: it lives outside signoff/, so CI does not run it; benches/crossings.py judges the
# figures against the rows of signoff/norva.toml and writes build/crossings/table.md.
kind = "models"
kit = "sky130"
name = "crossings"

[models]
no_liberty = "NORVA is an analog clock generator; this configuration only runs block benches at crossing corners"

# slow and cold
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

# fast and hot at the low supply
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 90
res = "low"
cap = "low"

# passives against transistors: high R and C with ff, low with ss
[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 90
res = "low"
cap = "low"

[library]
cells = ["norva_bias", "norva_pfd", "norva_cp", "norva_lf", "norva_vco", "norva_coil", "norva_div2", "norva_div16", "norva_obuf"]
schematic = "spice/{cell}.spice"

# each block's shortest bench
[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "div"
deck = "benches/div.sp"
may_fail = ["tr13", "tr23"]

[[bench]]
name = "div16"
deck = "benches/div16.sp"
may_fail = ["t26r2", "t26r6", "t26c1", "t26c2"]

[[bench]]
name = "obuf"
deck = "benches/obuf.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "cp"
deck = "benches/cp.sp"

[[bench]]
name = "vco"
deck = "benches/vco.sp"
