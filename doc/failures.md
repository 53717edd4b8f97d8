# Design failures

Each entry is a failure met while designing Notalo, with its cause and the fix that went in.

## Input stage and bias

- **M1 at 4.45 mA instead of 5.0 mA at tt.** MB sits at VDS 0.89 V and M1 at about 0.5 V, and at L = 0.15 um gds/ID is 0.46 /V, so the 50:1 finger ratio loses 10 %. Raising the CASG tap from 0.4 to 0.5 of VDD - MID brought M1 to 4.61 mA. The rest stays, because the ratio is set by fingers.
- **Re Zin of 38.5 ohm, A0 of 1.0 and a stage NF of 3.4 dB at the planned C_gs + C_EX of 0.6 pF and Ls of 0.6 nH.** The effective gm/C_t was lower than the plan assumed. C_EX went from 0.50 to 0.35 pF, Lg to 8.5 nH, Ls to 0.67 nH and R1 to 41 ohm.
- **R1 took 0.50 of F - 1 in that first cut.** The stage gain A0 was only 1.0, so R1's noise was referred to the input with little gain ahead of it. Setting A0 to 1.5 with R1 = 41 ohm brought its share to 0.31.
- **L1 of 3.3 nH could not resonate OUT1.** OUT1 carried only 0.45 pF. C_T1 of 0.84 pF from OUT1 to MID was added.
- **Stage 1 IIP3 of -3.7 dBm at ss_cold with the CASG tap at 0.4.** M1 had only 0.13 V of saturation margin at MID = 0.78 V. The tap moved to 0.5, which gave -1.9 dBm, at the cost of M2's margin at a point (MID 0.75 V with VDD 1.98 V) that the self-bias never reaches.
- **`.noise` printed no per-device breakdown.** ngspice 45 prints contributions only with the points-per-summary argument, so the block bench passes it.

## Benches

- **`sum()` is not an ngspice control-language function.** The tone and supply decks failed with "no function as sum with that arity". They now use `mean()` over the same windows.
- **`setplot noise1` names only the first noise run of a session.** The rf run reads the spectrum with `setplot previous` right after its one `noise` command, where the current plot is the integrated noise.
