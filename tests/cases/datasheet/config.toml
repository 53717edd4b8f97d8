include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "supply_current_mismatch"
figure = "supply.idd_ma"
max = 12
unit = "mA"
samples = 2
corners = ["tt"]
about = "supply current over mismatch samples"
