# Linearity and trim search records

These records come from the Verilog-A model of Notalo, whose parameters are fitted at each corner from block runs of the extracted core. They are model figures, not transistor figures, and they are too long to run in CI. The model's trim search picks the code at each corner. At that code we sweep two tones at 2.44 and 2.46 GHz and one tone at 2.44 GHz in both gain ranges.

This file and the CSV files beside it were written by `python -m notalo.records --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --jobs 3 --out doc/records` (which `make records` runs) on 2026-12-24 05:44 UTC, at commit 58e126b4110179eea41f9d81963dcd829c45c668, clean tree. The run covered tt, ss_cold, ss_hot, ff_cold, ff_hot, at most 3 at a time, and took 10.2 minutes.

## Method

- The two-tone sweep runs from -45 to -5 dBm per tone in 2.5 dB steps, and the single-tone sweep from -45 dBm in 1 dB steps until the gain has fallen 3 dB. Each run is 150 ns long, and the last 100 ns are analysed. A sweep stops at the first run that fails.
- IIP3 is where lines of slope 1 and 3 meet, fitted to the fundamental and IM3 over the lowest points whose gain stays within 0.1 dB of the lowest point's. At least 3 points are needed, the fundamental must rise 0.9 to 1.1 dB per dB and IM3 2.7 to 3.3 dB per dB over them. The side (2f1-f2 or 2f2-f1) with the lower IIP3 is kept.
- P1dB is the input power where the single-tone gain falls 1 dB below the mean of its lowest 3 points, interpolated between the points either side.
- The gain is the model's AC S21 at 2.44 GHz. The small-signal gain of both transients must agree with it within 0.5 dB, or the record fails.

## Results

| Corner | Code | Range | Gain (dB) | Input P1dB (dBm) | IIP3 (dBm) | Status |
|---|---|---|---|---|---|---|
| tt | 4 | high | 19.15 | -20.40 | -9.65 | ok |
| tt | 4 | low | 7.88 | -11.36 | -1.67 | ok |
| ss_cold | 3 | high | 21.29 | -23.81 | -13.17 | ok |
| ss_cold | 3 | low | 9.59 | -13.80 | -4.15 | ok |
| ss_hot | 3 | high | 19.21 | -21.28 | -10.73 | ok |
| ss_hot | 3 | low | 7.62 | -11.54 | -1.78 | ok |
| ff_cold | 6 | high | 17.91 | -18.92 | -8.35 | ok |
| ff_cold | 6 | low | 7.59 | -11.79 | -2.21 | ok |
| ff_hot | 6 | high | 16.31 | -17.04 | -6.50 | ok |
| ff_hot | 6 | low | 5.62 | -10.00 | -0.26 | ok |

## Failures

Every corner and range gave its figures.

## Sweep notes

- tt, high gain: two-tone sweep stopped at -22.5 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, high gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -35.0 dBm, IM3 slope 3.03
- tt, high gain: single-tone sweep stopped at -18.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, low gain: two-tone sweep stopped at -10.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, low gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -27.5 dBm, IM3 slope 3.00
- ss_cold, high gain: two-tone sweep stopped at -27.5 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, high gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -37.5 dBm, IM3 slope 3.05
- ss_cold, high gain: single-tone sweep stopped at -21.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, low gain: two-tone sweep stopped at -12.5 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, low gain: IM3 under the numerical floor at -45.0, -42.5 dBm, points left out
- ss_cold, low gain: IIP3 at 2f2-f1, lines fitted from -40.0 to -30.0 dBm, IM3 slope 2.99
- ss_hot, high gain: two-tone sweep stopped at -22.5 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, high gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -35.0 dBm, IM3 slope 3.04
- ss_hot, low gain: two-tone sweep stopped at -10.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, low gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -27.5 dBm, IM3 slope 3.00
- ff_cold, high gain: two-tone sweep stopped at -22.5 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_cold, high gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -32.5 dBm, IM3 slope 3.03
- ff_cold, high gain: single-tone sweep stopped at -17.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_cold, low gain: two-tone sweep stopped at -10.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_cold, low gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -27.5 dBm, IM3 slope 3.00
- ff_hot, high gain: two-tone sweep stopped at -20.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, high gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -32.5 dBm, IM3 slope 3.02
- ff_hot, high gain: single-tone sweep stopped at -15.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, low gain: two-tone sweep stopped at -10.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, low gain: IIP3 at 2f2-f1, lines fitted from -45.0 to -25.0 dBm, IM3 slope 3.00

## Model against the extracted core

The worst difference of the model's S21 at 2.44 GHz from the extracted core over both ranges and all eight codes, at each corner:

- tt: worst error -0.085 dB over the 16 states
- ss_cold: worst error -0.110 dB over the 16 states
- ss_hot: worst error -0.083 dB over the 16 states
- ff_cold: worst error -0.069 dB over the 16 states
- ff_hot: worst error -0.059 dB over the 16 states

## Files

| File | Contents |
|---|---|
| `linearity.csv` | Two-tone sweeps, fundamental and IM3 output power against input power per tone |
| `linearity_summary.csv` | Gain, input P1dB and IIP3 of each corner and range, with its status |
| `compression.csv` | Single-tone sweeps, output power against input power |
| `trim.csv` | Peak and lowest in-band high-gain S21 of every code |
| `trim_summary.csv` | Chosen code and the lowest in-band S21 at code 4 and after trim |
