| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-gain S21, lowest over the band | at least 10 | 16.242 | dB | ff_hot | 16.242 | 20.904 | met |
| low-gain IIP3 | at least -8 | -6.818 | dBm | ss_cold | -6.818 | -0.67775 | met on the schematic |
| supply current | at most 12 | 9.1804 | mA | tt | 9.1804 | 9.1804 | met |
| nf_hg_stretch | at most 3.5 | 3.7018 | dB | ss_hot | 2.1619 | 3.7018 | missed (stretch) |
| mid node at 1.62 V | at least 0.7, at most 1.3 | 0.82492 | V | ss_cold vdd=1.62 | 0.82492 | 1.1261 | met |
| largest \|S21 model - S21 transistors\| | at most 1 |  | dB |  |  |  | not measured |
| calibration loss at the typical corner | at most 0.5 |  | dB |  |  |  | not measured |
| calibration loss at both ends of the tone's range | at most 0.5 |  | dB |  |  |  | not measured |
| bank bit 1 over bit 0 | at least 1.6, at most 2.4 | 1.9512 |  | ss_hot | 1.9512 | 2.0337 | met |
| high-gain S21, schematic view against RC extraction | at most 0.5 | 1.0112 | dB | ss_cold | 0.68347 | 1.0112 | missed |
| supply current over mismatch samples | at most 12 | 9.4661 | mA | tt sample 1 | 8.3246 | 9.4661 | met |
