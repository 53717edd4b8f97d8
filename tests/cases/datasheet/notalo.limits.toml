kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "s21_hg"
figure = "rf.s21_hg_min_db"
min = 10
unit = "dB"
about = "high-gain S21, lowest over the band"

[[spec]]
name = "iip3_lg"
figure = "iip3.iip3_lg_dbm"
min = -8
unit = "dBm"
about = "low-gain IIP3"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 12
unit = "mA"
corners = ["tt"]
about = "supply current"

[[spec]]
name = "nf_hg_stretch"
figure = "rf.nf_hg_db"
max = 3.5
unit = "dB"
stretch = true

[[spec]]
name = "mid_node"
figure = "supply.vmid_v"
min = 0.7
max = 1.3
unit = "V"
at = {vdd = 1.62}
about = "mid node at 1.62 V"

[[spec]]
name = "model_s21"
figure = "model.s21_err_db"
max = 1
unit = "dB"
about = "largest |S21 model - S21 transistors|"

[[spec]]
name = "cal_function_tt"
figure = "cal.cal_loss_db"
max = 0.5
unit = "dB"
corners = ["tt"]
about = "calibration loss at the typical corner"

[[spec]]
name = "cal_function"
figure = "cal.cal_loss_db"
max = 0.5
unit = "dB"
at = {tone_dbm = [-35, -29]}
about = "calibration loss at both ends of the tone's range"
