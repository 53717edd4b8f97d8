# Notalo

Notalo is a 2.4 GHz low-noise amplifier for the radio of a wireless microcontroller, built from SKY130 devices at 1.8 V. Two gain stages are stacked between VDD and VSS and share one bias current. An inductively degenerated NMOS cascode takes the 50 ohm input, a PMOS common-source stage with an LC tank gives most of the gain, and a source follower drives the 50 ohm output. The GMODE pin selects high or low gain by switching a resistor across the second tank, and a 3-bit code on TRIM[2:0] centres that tank on the band for each die.

```
 RFIN - C_IN - Lg - GATE - M1 - M2 - OUT1 - C_C2 - G2 - M3 - OUT2 - C_F - MF - C_OUT - RFOUT
                     |      |    |    |               |          |                |
                   R_ISO   SRC  CASG  L1 || R1 || C_T1   k*MID  L2 || C_T || bank  MT tail
                     |      |         |                  tap     || range switch   |
 IREF -- MB -- VB ---+     Ls        MID                          |               VSS
            `-- VB -- MT                                         MID

 VDD - M3 - OUT2 - L2 - MID - L1 - OUT1 - M2 - M1 - SRC - Ls - VSS    stack, 4.9 mA at tt
 VDD - MF - MT - VSS                                                 follower, 4.2 mA at tt
```

MID is an AC ground for both stages, bypassed by C_MID to VSS and C_VM to VDD. M3's gate is fed through R_FB from a tap at 0.75 of MID, so M3 acts as a level-shifted diode and sets MID. The cascode gate CASG sits halfway between MID and VDD. The core (`cells/notalo_core.spice`) holds every transistor, resistor and capacitor; the four inductors are lumped models with a Q of 10, outside it, in `cells/notalo.spice`.

## Results at tt

Every figure below comes from the schematic with estimated wire loads, at tt, 1.8 V and 27 C, from the run `signoff run signoff/notalo.toml`. The rf and iip3 figures are taken after the trim search, which chose code 2.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| High-gain S21, lowest over 2.4 to 2.5 GHz | 17.3 dB | at least 10 dB | rf |
| Noise figure at 2.44 GHz, high gain | 3.42 dB | at most 4.5 dB (stretch 3.5 dB) | rf |
| S11, highest over the band in both ranges | -19.3 dB | at most -7 dB (stretch -10 dB) | rf |
| Gain step at 2.44 GHz | 12.0 dB | 8 to 14 dB | rf |
| Rollett K, lowest from 0.1 to 10 GHz, both ranges | 257 (mu 1.05) | above 1 | rf |
| Re Zin at 2.44 GHz | 53.1 ohm | | rf |
| Untrimmed peak, code 4 | 17.3 dB at 2.369 GHz | | rf |
| Low-gain IIP3 | -4.55 dBm | at least -8 dBm | iip3 |
| Supply current, follower and IREF included | 9.26 mA | at most 12 mA | supply |
| MID at 1.8 V | 1.185 V | | supply |
| MID at 1.62 V | 0.967 V | 0.7 to 1.3 V | supply |
| Start-up settling | 0.87 us | at most 5 us | supply |
| M1 VDS less VDSAT, M3 margin | 0.51 V, 0.40 V | | supply |
| Tone gain at code 4, high then low gain | 17.2 dB, 5.1 dB | at least 10 dB in high gain | tone |

The supply current is 9.26 mA against the 12 mA limit and the 9.2 mA budget of the Notalo architecture (section Budgets), well above the specification's aim of about 6 mA. An operating point of the same schematic at tt (`.op` through the `notalo` runner) puts 4.9 mA in the stack and 4.2 mA in the follower.

The same run meets every row at the other four corners on the schematic. The tightest are NF at ss_hot (4.34 dB), low-gain IIP3 at ss_cold (-7.84 dBm) and MID at ss_cold with 1.62 V (0.747 V). The drawn core and the Verilog-A model are not built yet, so `signoff run` ends SIGNOFF OPEN, and `signoff/pending` lists what is missing.

## Use

```
make sim CORNER=ss VDD=1.62 TEMP=-40 GMODE=1 TRIM=5
make check
```

`make sim` prints S11, S21, NF and Rollett K from 0.1 to 10 GHz at one condition. CORNER takes a corner of the limits file (tt, ss_cold, ss_hot, ff_cold, ff_hot) or a bare process (tt, ss, ff, with high passives at ss and low at ff). `make trim CORNER=ff` runs the trim search and prints the peak before trim, the chosen code and the peak after. `make tables` rebuilds the gm/ID tables in `tables/`, which are committed beside their generator. `make check` runs the pytest suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make layout` and `make model` stop with a message, since the drawn core and the model are not built yet.

Every make target installs what it needs: a virtual environment under `build/venv` with the pinned packages of `requirements.txt` (numpy, scipy, scikit-rf, pytest), made with the system's `/usr/bin/python3`. No package had to be substituted.

## Sign-off

`signoff` is a required tool of this project, and only a SIGNOFF PASS from `signoff run` is signed off. The configuration `signoff/notalo.toml` includes the locked rows in `signoff/notalo.limits.toml` and lists the benches and the planted fault. What is not met or not built yet stands in `signoff/pending`, which CI prints.

| Bench | Kind | File |
|---|---|---|
| rf | command | `benches/rf.py` |
| iip3 | command | `benches/iip3.py` |
| supply | deck | `benches/supply.sp` |
| tone | deck | `benches/tone.sp` |

Every bench shares `benches/harness.sp`: a 50 ohm source at RFIN, a noiseless 50 ohm load at RFOUT, VDD through a 1 nH, 0.1 ohm bond wire, IREF of 100 uA from VDD, and GMODE and TRIM through 1 kohm. The S-parameter, noise figure and IIP3 extraction and the trim picker are in the `notalo` package.
