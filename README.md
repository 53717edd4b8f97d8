# Notalo

Notalo is a 2.4 GHz low-noise amplifier for the radio of a wireless microcontroller, built from SKY130 devices at 1.8 V. Two gain stages are stacked between VDD and VSS and share one bias current. An inductively degenerated NMOS cascode takes the 50 ohm input, a PMOS common-source stage with an LC tank gives most of the gain, and a source follower drives the 50 ohm output. The GMODE pin selects high or low gain. In low gain the range switch shunts the second tank through a resistor, and a second shunt across stage 1's load lowers the swing at M3's gate. A 3-bit code on TRIM[2:0] centres the second tank on the band for each die.

```
 RFIN - C_IN - Lg - GATE - M1 - M2 - OUT1 - C_C2 - G2 - M3 - OUT2 - C_F - MF - C_OUT - RFOUT
                     |      |    |    |    |          |          |    |           |
                   R_ISO   SRC  CASG  |  range    TAP = MID     |  range        MT tail
                     |      |         |  shunt    - 0.25 V      |  shunt         |
 IREF - MA - MP2 - VB       Ls   L1 || R1 || C_T1   (R_SH)   L2 || C_T || bank  VSS
                 `- MB (VB) -- MT                                 |
                                     MID                          MID

 VDD - M3 - OUT2 - L2 - MID - L1 - OUT1 - M2 - M1 - SRC - Ls - VSS    stack, 4.7 mA at tt
 VDD - MF - MT - VSS                                                 follower, 3.8 mA at tt
```

MID is an AC ground for both stages, bypassed by C_MID to VSS and C_VM to VDD. M3's gate is fed through R_FB from a tap held 0.25 V below MID by 25 uA from the reference through R_SH, so M3 acts as a level-shifted diode and MID follows VDD one for one. The cascode gate CASG sits halfway between MID and VDD. IREF enters through a long-channel mirror (MA, MA2, MP1, MP2) that returns four times its current into MB, whose four fingers set M1's and MT's currents. The core (`cells/notalo_core.spice`) holds every transistor, resistor and capacitor and is drawn (`layout/notalo_core.py`). The four inductors are lumped models with a Q of 10, outside it, in `cells/notalo.spice`. A Verilog-A model of the whole IP (`model/notalo.va`) is fitted at each corner from block runs of the drawn core.

The datasheet is [doc/datasheet.md](doc/datasheet.md), generated from a whole `signoff run signoff/notalo.toml` (see below).

Notalo has no logic. GMODE and TRIM[2:0] are pins driven from the microcontroller's registers, and the start-up calibration that would pick the trim code from an on-chip peak detector is later work.

## Results

The run is `signoff run signoff/notalo.toml`. Two views of the LNA are signed off. The rf and model benches simulate the RC extraction of the drawn core with its four lumped inductors. The iip3, headroom, supply and tone benches simulate the schematic view, which is the leaf blocks with their junction areas and the wire loads of the drawn core (`cells/notalo_wires.spice`, see Wire loads), and the views bench checks the one against the other. The rf and iip3 figures are taken after the trim search. The table predates the two views, and its last column names the netlist of the run that made each figure.

| Figure | tt | Worst corner | Limit | Bench, netlist |
|---|---|---|---|---|
| High-gain S21, lowest over 2.4 to 2.5 GHz | 19.07 dB | 16.24 dB, ff_hot | at least 10 dB | rf, extracted |
| Noise figure at 2.44 GHz, high gain | 2.86 dB | 3.70 dB, ss_hot | at most 4.5 dB (stretch 3.5 dB) | rf, extracted |
| S11, highest over the band in both ranges | -19.1 dB | -13.6 dB, ss_hot | at most -7 dB (stretch -10 dB) | rf, extracted |
| Gain step at 2.44 GHz | 11.3 dB | 10.4 dB, ff_cold; 11.7 dB, ss_cold | 8 to 14 dB | rf, extracted |
| Rollett K, lowest from 0.1 to 10 GHz, both ranges | 55 | 44, ss_cold | above 1 | rf, extracted |
| Chosen trim code | 4 | 2 (ss_hot) to 6 (ff_cold, ff_hot) | | rf, extracted |
| In-band minimum at the untrimmed code 4 | 19.07 dB | 15.89 dB, ff_hot | | rf, extracted |
| Low-gain IIP3 | -3.16 dBm | -6.82 dBm, ss_cold | at least -8 dBm | iip3, schematic |
| Supply current, follower and IREF included | 9.18 mA | | at most 12 mA at tt | supply, extracted |
| Supply current over 10 mismatch seeds at tt | 8.32 to 9.54 mA | | at most 12 mA (own row) | supply, extracted |
| MID at 1.62 V | 0.98 V | 0.825 V, ss_cold | 0.7 to 1.3 V | supply, extracted |
| Start-up settling | 1.12 us | 1.59 us, ss_cold | at most 5 us | supply, extracted |
| Tone gain at code 4, high gain | 19.18 dB | 16.14 dB, ff_hot | at least 10 dB | tone, extracted |
| Saturation margin, M1 / M2 / M3 / MT | 0.50 / 0.33 / 0.45 / 0.68 V | 0.23 V (M1, ss_cold), 0.27 V (M3, ff_hot) | at least 0.1 V (own rows) | headroom, schematic |
| Model against transistors, largest S21 difference at 2.44 GHz over both ranges and eight codes | 0.085 dB | 0.110 dB, ss_cold | at most 1 dB | model, fitted from the extracted core |
| The same over 2.4 to 2.5 GHz | 0.103 dB | 0.127 dB, ss_cold | | model |
| Bank bits 1 and 2 over bit 0, fitted | 1.89 and 3.76 | 1.89 and 3.74 (ff_hot) | 1.6 to 2.4 and 3.2 to 4.8 (own rows) | model |

Every row is met at every corner, and the run ends SIGNOFF PASS. The tightest are NF at ss_hot (0.8 dB inside its limit), low-gain IIP3 at ss_cold (1.2 dB) and MID at ss_cold (0.125 V). The NF stretch row of 3.5 dB is missed at ss_hot alone. The supply current of 9.18 mA is below the first circuit's 9.26 mA but well above the specification's aim of about 6 mA, because NF at 85 C and IIP3 at the cold corners both need the stack and follower currents (4.7 and 3.8 mA), and the matched reference takes 0.6 mA.

The crossings of process with the other passive corner and with either supply end are run outside CI by `make crossings EXTRACTED=1`, and `doc/crossings.md` holds every figure. None misses a limit. The tightest are NF 3.85 dB (ss, low passives, 85 C, 1.62 V), IIP3 -6.57 dBm (ff, high passives, 85 C, 1.98 V) and MID 0.767 V (ss, low passives, -40 C, 1.62 V). On the extracted core the same target also runs the rf and supply benches at tt, ss_hot and ff_cold with every MIM capacitor 4.5 % smaller in area, because Magic adds metal3-to-metal4 overlap capacitance above each MIM that its top plate screens in silicon. Those rows have a section of their own in `doc/crossings.md`, where the chosen trim code must also lie within 1 to 6.

## Layout

![Notalo core](doc/notalo_core.png)

The core measures 390.9 x 473.4 um (0.185 mm2), with Magic's full rule deck clean and an LVS match, from `make layout`. The inductors stay outside and are not part of that area. Device bodies come from the kit's own generators in a batch Magic session, and `layout/notalo_core.py` places and wires them from one device table. MB's two halves sit in the middle of M1's and MT's arrays, the CASG divider is interleaved, the trim bank is one array of unit capacitors and switches in the order B2 B1 B2 B0 B2 B1 B2 with a dummy at each end, and the large MIM capacitors sit in rows of their own. `signoff run signoff/notalo_core.toml` checks DRC, LVS and the core alone (core_function: 16.1 dB at ff_hot to 20.8 dB at ss_cold, extracted).

## Wire loads

The schematic view (the iip3, headroom, supply and tone benches, the schematic half of the views bench, `make sim` and the crossings' iip3 runs) uses the top cell `notalo_wired`, which places `notalo_wires` between the core and the inductors and harness ports. The harness's DUT line is pointed at it in those decks alone. Every run on the extracted core keeps `notalo` and carries no wire load.

| Ports of `notalo_wires` | Use |
|---|---|
| RFIN, LGA, GATE, SRC, OUT1, OUT2, RFOUT, MID, each with NAME_CORE | outer node and core-side node of a net that joins the outside, with its series resistance between them |
| G2, FG | core ports that join nothing outside |
| X1, FS, N1, N3, B0, B1, B2 | inner nets of the core, which `notalo_wired` reaches by hierarchical name (such as `xcore.xrange.N1`) |
| VSS | ground of every load |

`python -m notalo.wires --netlist build/extracted/notalo_core.spice` writes the cell from the RC extraction of the drawn core, and it reads the netlist through `notalo/wiring.py`:

- The series resistance runs from the port node to M1's gates on GATE, to the channel terminals of M1, M2 and M3 on SRC, OUT1 and OUT2, and to every current-carrying terminal on the other nets.
- Every extracted capacitor of a placed net is counted, including the metal3-to-metal4 overlap that Magic adds beside each MIM. The devices themselves, MIMs among them, stay in the cells.
- VSS, VDD and MID are AC grounds, and so are the bias, control and decoupling nets that are not placed.
- Couplings between placed nets of 1 fF or more are kept as capacitors between them. Smaller ones go to ground at both ends.
- On a net with a series resistor, each capacitor is shared between the two ends by its node's potential along the wire from the port to the terminals.

N1, N3 and B0 to B2 are placed because the overlap beside the range shunts' and the bank's MIMs couples them to OUT1 and OUT2, and taking it to ground would detune both tanks. Note that the schematic holds every device of a net on the core side, so a MIM that the layout puts at the port is seen behind the series resistance. A port node that is itself a terminal gives a zero-volt source instead of a resistor.

The committed cell still holds the hand-set estimates, with zero-volt sources in place of the resistors, until the redrawn core is extracted.

## Model

`model/notalo.va` is the IP as a small-signal network of its blocks, with a cubic term in each of the three transconductors (M1, M3 and the follower MF), compiled by OpenVAF. It has one section a block: the input network (C_IN, Lg and Ls with their Q = 10 losses, C_gs with C_EX, M1 into the cascode node and M2 out of it), stage 1's load at OUT1, the gain stage (C_C2, M3's transconductance and output conductance, R_T2 and the tank capacitance), the trim bank (each bit's unit capacitors over its switch, on or off), the two range shunts (C_R, R_R and the switch, on or off), the follower into 50 ohm, and the MID and supply bypass. Each branch is a conductance with a capacitance, and each transconductance carries its delay as a negative capacitance.

The model bench (`benches/model.py`, code in `notalo/model.py`) fits every value at the corner of its run:

- An operating point of the whole circuit (extracted core, inductors and harness) gives the voltage of every net where the inductors join the core.
- Block runs hold those nets at their operating voltages and drive one at a time from 2.2 to 2.7 GHz, at the reset state and again at OUT1 and OUT2 in every range and code. The held nets' currents and the probed inner nets (cascode node, CASG, follower source, bank and range switch nodes) give one equation a node that is linear in the element values, and a least-squares solve returns them. A second fit then moves them to the least error in the port admittances.
- DC sweeps of M1's and M3's gates in the held circuit, and of a copy of MF at its operating point, give the cubic terms. Each inductor's own AC run gives its inductance and loss.
- The transistors and the model then run the same harness in all sixteen states.

Nothing comes from the IP's own S-parameters or from an earlier run. In the sign-off run the model's S21 at 2.44 GHz stays within 0.11 dB of the extracted core's (ss_cold) and within 0.13 dB over the band. The tests fit a known network built from native ngspice elements, and a missing or garbled block run fails.

## Records

`make records` fits the model at each corner and runs on it what is too long for CI: the model's own trim search, and two-tone and single-tone sweeps in both ranges at the chosen code. `doc/records/` keeps the results with the command, date and commit that made them, and its README says how each figure was taken and where each sweep stopped.

| Corner | Model's code | High gain: P1dB, IIP3 (dBm) | Low gain: P1dB, IIP3 (dBm) |
|---|---|---|---|
| tt | 4 | -20.4, -9.7 | -11.4, -1.7 |
| ss_cold | 3 | -23.8, -13.2 | -13.8, -4.2 |
| ss_hot | 3 | -21.3, -10.7 | -11.5, -1.8 |
| ff_cold | 6 | -18.9, -8.4 | -11.8, -2.2 |
| ff_hot | 6 | -17.0, -6.5 | -10.0, -0.3 |

These are the model's figures. It carries a cubic term in each transconductor and nothing else that is nonlinear, so its low-gain IIP3 at tt (-1.7 dBm) is 1.5 dB above the iip3 bench's on the schematic (-3.2 dBm), and the iip3_lg row is judged on the schematic alone. The model picks code 3 at ss_hot where the rf bench picks code 2, since the two codes' lowest in-band gains lie within 0.1 dB of each other there.

## Use

```
make sim CORNER=ss VDD=1.62 TEMP=-40 GMODE=1 TRIM=5
make check
```

`make sim` prints S11, S21, NF and Rollett K at one condition, from 0.1 to 10 GHz at 10 points a decade and then over 2.4 to 2.5 GHz at 10 MHz steps. It simulates the schematic as the specification defines it, with junction areas and the wire loads (`notalo_wires` in `notalo_wired`), or the RC-extracted core in `build/extracted/` with `EXTRACTED=1`. Both ports are driven in turn in one ngspice session with KLU, and `.noise` runs after it in a second run without KLU. CORNER takes a corner of the limits file (tt, ss_cold, ss_hot, ff_cold, ff_hot) or a bare process (tt, ss, ff, with high passives at ss and low at ff). `make trim CORNER=ff` runs the trim search on the same netlist and prints the peak before trim, the chosen code and the peak after. `make tables` rebuilds the gm/ID tables in `tables/`, which are committed beside their generator. `make layout` draws the core into `build/layout/`, runs Magic's DRC and the LVS match with extraction (capacitance only, into `build/extracted/`), and prints the DRC count, the LVS result and the area. `make layout-png` redraws `doc/notalo_core.png`. `python -m notalo.wiring --netlist NETLIST --wires TABLE --gds GDS` prints the wiring figures of a core extracted with wire resistance (port-to-terminal and gate resistance, DC drop at tt and ff_hot, current density and area) against the project's budgets. TABLE lists the layout's current-carrying conductors (net, layer, width, cuts, share of the net's current), which the present layout script does not write yet. The command refuses a capacitance-only extraction. `make crossings` runs the crossings (`EXTRACTED=1` for the extracted core, `JOBS=N` for parallel runs) and rewrites `doc/crossings.md`. `make check` runs the pytest suite and `make layout`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make model CORNER=ss_hot` fits the model at one corner from block runs of the extracted core and prints its S21 at 2.44 GHz against the transistors' for both ranges and all eight codes, with the worst difference over the band. `make records` makes the linearity and trim search records with the model at the five corners (`JOBS=N` for parallel corners) and rewrites `doc/records/`. `make datasheet` writes `doc/datasheet.md` and its plots from the run in `build/signoff/notalo` (`RUN=` for another), which it makes first when the folder holds none, and from `doc/records/`.

Every make target installs what it needs: a virtual environment under `build/venv` with the pinned packages of `requirements.txt` (numpy, scipy, scikit-rf, pytest, gdstk, matplotlib), made with the system's `/usr/bin/python3`. No package had to be substituted.

## Sign-off

`signoff` is a required tool of this project, and only a SIGNOFF PASS from `signoff run` is signed off. `signoff/notalo.toml` includes the locked rows in `signoff/notalo.limits.toml`, gives the drawn core its layout, and lists the benches, the project's own rows (saturation margins, the schematic view against the RC extraction, the mismatch spread of supply current and MID, and the bank's binary weights from the model) and the two planted circuit faults. `signoff/notalo_core.toml` includes `signoff/notalo_core.limits.toml` and judges the drawn core alone: DRC, LVS, extraction, core_function and the planted layout fault. What is not met or not built yet stands in `signoff/pending`, which CI prints.

| Bench | Kind | File | Netlist |
|---|---|---|---|
| rf | command | `benches/rf.py` | extracted core |
| iip3 | command | `benches/iip3.py` | schematic view |
| headroom | command | `benches/headroom.py` | schematic view |
| supply | command | `benches/schematic.py benches/supply.sp` | schematic view |
| tone | command | `benches/schematic.py benches/tone.sp` | schematic view, both ranges |
| tone (`notalo_core.toml`) | deck | `benches/tone_core.sp` | extracted core, high gain alone |
| views | command | `benches/views.py` | both views |
| model | command | `benches/model.py` | block runs of the extracted core, the model, and the extracted core for comparison |

Sign-off hands a command bench the netlists of the blocks that its bench lists: the RC extraction for `notalo_core`, and the schematic for the leaf blocks and `notalo_wires`, to which the bench adds the levels above them. It refuses a deck whose own text does not instantiate the blocks that its bench lists, and the leaf blocks sit inside the core, so the schematic view's plain decks (`supply.sp`, `tone.sp`) run through `benches/schematic.py`, which swaps their cell includes for those netlists and points the harness at `notalo_wired`.

On the RC extraction (970 transistor fingers, about 33,000 resistors) every analysis but `.noise` runs with `.option klu`, since KLU breaks `.noise`. A bench reads the netlist once, in one ngspice session that takes its commands in turns, and moves between trim codes, ranges and port drives by `alter` on the harness's own sources (`lna.harness_state`), never by `reset`, which reloads the netlist. The rf bench sweeps all eight codes, picks one, runs both ports in both ranges at that code in the same session, and then runs `.noise` at it in a second run without KLU. Its figures agree with those of the earlier bench, which ran `reset` for each code with the default solver, within 0.001 dB at tt on the same extraction.

The views bench runs, at every corner and in each view, an operating point, the eight-code sweep, both ports in both ranges at the extracted view's chosen code and `.noise` at that code. It prints both views' figures and each difference as a magnitude, and the project's own rows bound them.

| Figure | Bound |
|---|---|
| S21 at 2.44 GHz at the extracted view's code, each range | within 0.5 dB |
| NF at 2.44 GHz | within 0.2 dB |
| Each code's high-gain peak frequency | within 15 MHz |
| Chosen trim code | the same |
| Supply current, from an operating point | within 2 % |
| MID, from an operating point | within 10 mV |

Every bench shares `benches/harness.sp`: a 50 ohm source at RFIN, a noiseless 50 ohm load at RFOUT, VDD through a 1 nH, 0.1 ohm bond wire, IREF of 100 uA from VDD, and GMODE and TRIM through 1 kohm. The S-parameter, noise figure and IIP3 extraction, the trim picker and the crossings run are in the `notalo` package.

| Planted fault | Patch | Caught by |
|---|---|---|
| R_FB fed from MID instead of the shifted tap, in schematic and layout alike | `tests/faults/rfb_to_mid.patch` | mid_node (0.59 V at ss_cold) |
| Bank bit 0's switch drawn on bit 1's drain net | `tests/faults/bank_bit0_drain.patch` | LVS |
| One of bank bit 2's unit capacitors returned to bit 1's switch node, in schematic and layout alike | `tests/faults/bank_bit2_unit_on_bit1.patch` | trim_bank_bit2 (2.83 units at tt, from the model) |
