include = "tests/cases/datasheet/notalo.limits.toml"

[[cell]]
name = "notalo_core"
layout = "build/layout/notalo_core.gds"
parasitics = "rc"

[[cell]]
name = "notalo_wires"

[[bench]]
name = "rf"
command = "build/venv/bin/python benches/rf.py"
cell = ["notalo_core"]

[[bench]]
name = "iip3"
command = "build/venv/bin/python benches/iip3.py"
cell = ["notalo_input", "notalo_bias", "notalo_gain", "notalo_range", "notalo_follower", "notalo_wires"]

[[bench]]
name = "model"
command = "build/venv/bin/python benches/model.py"
cell = ["notalo_core"]

[[bench]]
name = "bank"
command = "build/venv/bin/python benches/bank.py"
cell = ["notalo_core"]

[[bench]]
name = "supply"
command = "build/venv/bin/python benches/schematic.py benches/supply.sp"
cell = ["notalo_input", "notalo_bias", "notalo_gain", "notalo_range", "notalo_follower", "notalo_wires"]

[[bench]]
name = "views"
command = "build/venv/bin/python benches/views.py"
cell = ["notalo_core", "notalo_input", "notalo_bias", "notalo_gain", "notalo_range", "notalo_follower", "notalo_wires"]

[[spec]]
name = "trim_bank_bit1"
figure = "bank.bank_bit1_units"
min = 1.6
max = 2.4
about = "bank bit 1 over bit 0"

[[spec]]
name = "views_s21_hg"
figure = "views.s21_hg_diff_db"
max = 0.5
unit = "dB"
about = "high-gain S21, schematic view against RC extraction"

[[spec]]
name = "supply_current_mismatch"
figure = "supply.idd_ma"
max = 12
unit = "mA"
samples = 2
corners = ["tt"]
about = "supply current over mismatch samples"
