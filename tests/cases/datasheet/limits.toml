# Made-up rows for tests/test_datasheet.py: the "specification's" part, included from config.toml.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -20
res = "low"
cap = "low"

[[spec]]
name = "eye_height_all"
figure = "lane.eye_height_mv"
min = 80
unit = "mV"
stretch = true
about = "Differential eye height at the slicer input, every corner"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 25
unit = "pJ/bit"
corners = ["tt"]
reason = "made up"
about = "Receiver energy at 2 GBd with clock buffers included (transistors)"

[[spec]]
name = "timing_margin"
figure = "model.timing_margin_ui"
min = 0.3
unit = "UI"
about = "Timing margin at 1e-12 with 0.02 UI rms RJ and 2 mV rms noise (model)"

[[spec]]
name = "jtol_10mhz"
figure = "model.jtol_10mhz_uipp"
min = 0.2
unit = "UIpp"
stretch = true
about = "Sinusoidal jitter tolerance at 10 MHz (model)"

[[spec]]
name = "vga_offset"
figure = "vga.offset_mv"
max = 15
unit = "mV"
samples = 3
about = "VGA output offset with the offset loop settled, mismatch (transistors, extracted block bench)"
