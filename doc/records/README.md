# Linearity and trim search records

These records come from the Verilog-A model of Notalo, whose parameters are fitted at each corner from block runs of the extracted core. They are model figures, not transistor figures, and they are too long to run in CI. The model's trim search picks the code at each corner. At that code we sweep two tones at 2.44 and 2.46 GHz and one tone at 2.44 GHz in both gain ranges.

This file and the CSV files beside it were written by `python -m notalo.records --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --jobs 2 --out doc/records` (which `make records` runs) on 2026-12-25 00:09 UTC, at commit 8bdee81, clean tree. The run covered tt, ss_cold, ss_hot, ff_cold, ff_hot, at most 2 at a time, and took 15.5 minutes.

## Method

- The two-tone sweep runs from -45 to -5 dBm per tone in 2.5 dB steps, and the single-tone sweep from -45 dBm in 1 dB steps until the gain has fallen 3 dB. Each run is 150 ns long, and the last 100 ns are analysed. A sweep stops at the first run that fails.
- IIP3 is where lines of slope 1 and 3 meet, fitted to the fundamental and IM3 over the lowest points whose gain stays within 0.1 dB of the lowest point's. At least 3 points are needed, the fundamental must rise 0.9 to 1.1 dB per dB and IM3 2.7 to 3.3 dB per dB over them. The side (2f1-f2 or 2f2-f1) with the lower IIP3 is kept.
- P1dB is the input power where the single-tone gain falls 1 dB below the mean of its lowest 3 points, interpolated between the points either side.
- The gain is the model's AC S21 at 2.44 GHz. The small-signal gain of both transients must agree with it within 0.5 dB, or the record fails.

## Results

| Corner | Code | Range | Gain (dB) | Input P1dB (dBm) | IIP3 (dBm) | Status |
|---|---|---|---|---|---|---|
| tt | 4 | high | 17.92 |  |  | failed |
| tt | 4 | low | 6.45 |  |  | failed |
| ss_cold | 3 | high | 20.58 |  |  | failed |
| ss_cold | 3 | low | 8.42 |  |  | failed |
| ss_hot | 2 | high | 17.80 |  |  | failed |
| ss_hot | 2 | low | 6.08 |  |  | failed |
| ff_cold |  | high |  |  |  | failed |
| ff_cold |  | low |  |  |  | failed |
| ff_hot | 5 | high | 15.44 |  |  | failed |
| ff_hot | 5 | low | 4.56 |  |  | failed |

## Failures

- ff_cold, trim search: failed: trim search: TrimRefused: rule 'peak step': code 2 to 3 moves the peak down by 1.317e+07 Hz, outside 0.5 to 2 x 6e+07 Hz
- tt, high gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, low gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, high gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, low gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, high gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, low gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, high gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "n.xdut.nmodel#gate"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "rfout")
- ff_hot, low gain: failed: IIP3: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw"); P1dB: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "n.xdut.nmodel#gate")

## Sweep notes

- tt, high gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, high gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, low gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- tt, low gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, high gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, high gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, low gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_cold, low gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, high gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, high gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, low gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ss_hot, low gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, high gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "n.xdut.nmodel#gate")
- ff_hot, high gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "rfout")
- ff_hot, low gain: two-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "vbw")
- ff_hot, low gain: single-tone sweep stopped at -45.0 dBm (ngspice exited with 1: doAnalyses: TRAN: Timestep too small: trouble with node "n.xdut.nmodel#gate")

## Model against the extracted core

The worst difference of the model's S21 at 2.44 GHz from the extracted core over both ranges and all eight codes, at each corner:

- tt: worst error +0.576 dB over the 16 states
- ss_cold: worst error +0.622 dB over the 16 states
- ss_hot: worst error +0.293 dB over the 16 states
- ff_cold: worst error +0.234 dB over the 16 states
- ff_hot: worst error +0.267 dB over the 16 states

## Files

| File | Contents |
|---|---|
| `linearity.csv` | Two-tone sweeps, fundamental and IM3 output power against input power per tone |
| `linearity_summary.csv` | Gain, input P1dB and IIP3 of each corner and range, with its status |
| `compression.csv` | Single-tone sweeps, output power against input power |
| `trim.csv` | Peak and lowest in-band high-gain S21 of every code |
| `trim_summary.csv` | Chosen code and the lowest in-band S21 at code 4 and after trim |
