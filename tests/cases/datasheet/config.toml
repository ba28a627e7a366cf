# Made-up configuration for tests/test_datasheet.py: benches lane, model and vga, one own row.
include = "limits.toml"

[library]
cells = ["ctle", "vga"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "vga"
layout = "build/layout/vga.gds"

[[bench]]
name = "lane"
command = "true"
cell = ["ctle", "vga"]

[[bench]]
name = "model"
command = "true"
cell = ["ctle", "vga"]

[[bench]]
name = "vga"
deck = "benches/vga.sp"

[[spec]]
name = "agc_spare"
figure = "model.agc_codes_to_spare"
min = 2
unit = "codes"
about = "VGA codes to spare both ways at the AGC's final code"
