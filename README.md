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

The datasheet is [doc/datasheet.md](doc/datasheet.md), generated from a whole `signoff run signoff/notalo.toml`. It has not been regenerated since the core moved to the RF floorplan and its RC extraction, so its figures are those of the first drawing's capacitance-only extraction, and the results below supersede them.

Notalo has no logic. GMODE and TRIM[2:0] are pins driven from the microcontroller's registers, and the start-up calibration that would pick the trim code from an on-chip peak detector is later work.

## Results

The run is `signoff run signoff/notalo.toml` in a fresh-clone CI run at commit f4f5a37. Two views of the LNA are signed off. The rf and model benches simulate the RC extraction of the drawn core with its four lumped inductors. The iip3, headroom, supply and tone benches simulate the schematic view, which is the leaf blocks with their junction areas and the wire loads of the drawn core (`cells/notalo_wires.spice`, see Wire loads), and the views bench checks the one against the other. The rf and iip3 figures are taken after the trim search.

| Figure | tt | Worst corner | Limit | Bench, netlist |
|---|---|---|---|---|
| High-gain S21, lowest over 2.4 to 2.5 GHz | 17.93 dB | 15.26 dB, ff_hot | at least 10 dB | rf, RC extraction |
| Noise figure at 2.44 GHz, high gain | 3.02 dB | 3.94 dB, ss_hot | at most 4.5 dB (stretch 3.5 dB) | rf, RC extraction |
| S11, highest over the band in both ranges | -11.8 dB | -11.1 dB, ss_hot | at most -7 dB (stretch -10 dB) | rf, RC extraction |
| Gain step at 2.44 GHz | 10.9 dB | 10.1 dB, ff_cold; 11.5 dB, ss_cold | 8 to 14 dB | rf, RC extraction |
| Rollett K, lowest from 0.1 to 10 GHz, both ranges | 26.7 | 22.7, ss_cold | above 1 | rf, RC extraction |
| Chosen trim code | 4 | 2 (ss_hot) to 6 (ff_cold) | | rf, RC extraction |
| High-gain S21 over 10 mismatch seeds at tt | 17.51 dB lowest | | at least 10 dB | rf, RC extraction |
| Low-gain IIP3 | -3.13 dBm | -7.01 dBm, ss_cold | at least -8 dBm | iip3, schematic view |
| Supply current, follower and IREF included | 8.86 mA | | at most 12 mA at tt | supply, schematic view |
| Supply current over 10 mismatch seeds at tt | 8.48 to 9.30 mA | | at most 12 mA (own row) | supply, schematic view |
| MID at 1.62 V | 0.99 V | 0.836 V, ss_cold | 0.7 to 1.3 V | supply, schematic view |
| Start-up settling | 1.12 us | 1.58 us, ss_cold | at most 5 us | supply, schematic view |
| Tone gain at code 4, high gain | 16.53 dB | 13.97 dB, ff_hot | at least 10 dB | tone, schematic view |
| Saturation margin, M1 / M2 / M3 / MT | 0.49 / 0.36 / 0.42 / 0.68 V | 0.22 V (M1, ss_cold), 0.24 V (M3, ff_hot) | at least 0.1 V (own rows) | headroom, schematic view |
| Model against transistors, largest S21 difference at 2.44 GHz over both ranges and eight codes | 0.68 dB | 0.82 dB, ss_cold | at most 1 dB | model against the RC extraction |
| Bank bits 1 and 2 over bit 0, from the susceptance each adds at OUT2 | 2.12 to 2.15 and 4.19 to 4.23 over the corners | | 1.6 to 2.4 and 3.2 to 4.8 (own rows) | model bench's block runs, RC extraction |

Every locked row of the LNA is met at every corner, on the drawing as it stood before its DRC repairs (see Layout). NF at ss_hot keeps 0.56 dB and low-gain IIP3 at ss_cold 0.99 dB, and MID at ss_cold sits 0.136 V inside its window. The NF stretch row of 3.5 dB is missed at ss_hot alone (3.94 dB). The supply current of 8.86 mA is well above the specification's aim of about 6 mA, because NF at 85 C and IIP3 at the cold corners both need the stack and follower currents (4.7 and 3.8 mA), and the matched reference takes 0.6 mA. The model's agreement, 0.82 dB at ss_cold, has less room on the RC extraction than it had on the capacitance-only one (0.11 dB). The start-up calibration's rows are not built.

In that CI run the schematic view did not agree with the RC extraction within the project's own bounds: its high-gain S21 lay 1.4 to 1.6 dB and its low-gain S21 1.5 to 2.1 dB below the extraction's, its peaks 45 to 47 MHz higher, and its supply current and MID up to 4.3 % and 11.6 mV off. Six causes are found and mended (see Wire loads and the failure notes). The views bench now agrees within every bound at every corner but high-gain S21, where the schematic view lies 0.68 to 1.01 dB above the extraction. The low-gain IIP3 at ss_cold, judged in the schematic view, is -8.59 dBm on the mended view (iip3 bench through `signoff sim`), below the -8 dBm limit, where the old view gave -7.01 dBm with its low-gain S21 1.5 dB too low. The high-gain S21 row stands in `signoff/pending` with its figures.

The crossings in `doc/crossings.md` ran on the drawing in use (`make crossings EXTRACTED=1 JOBS=6` at commit e3f5b60): the rf bench on the RC extraction, and the supply, headroom and iip3 benches in the schematic view. No figure misses a limit at the twelve crossings. The worst are NF 4.17 dB and S11 -9.4 dB at ss, low passives, 85 C, 1.62 V, the lowest in-band S21 13.6 dB at ff, low passives, 85 C, 1.62 V, low-gain IIP3 -7.59 dBm at ff, high passives, 85 C, 1.98 V, and MID 0.778 V at ss, low passives, -40 C, 1.62 V. With every MIM 4.5 % lighter, which stands in for Magic's double count of the metal3-to-metal4 overlap above each MIM, the rf bench picks codes 4, 3 and 6 at tt, ss_hot and ff_cold and meets every row.

## Layout

![Notalo core](doc/notalo_core.png)

The core measures 446.3 x 293.2 um (0.131 mm2, against a budget of 0.10 mm2) and matches its schematic in LVS, from `make layout`. It is DRC clean: checked flat, Magic's full rules in `make layout` find no error, and `signoff run signoff/notalo_core.toml --only drc` passes with its KLayout deck and Magic's rules. `make layout` fails on any DRC error. On this drawing the rf bench at tt (`signoff sim signoff/notalo.toml rf --corner tt --samples 0`, RC extraction) picks code 4 and gives a lowest high-gain S21 of 17.97 dB over the band, NF 3.01 dB and S11 -11.77 dB, against 17.93 dB, 3.02 dB and -11.79 dB from the same command on the drawing before the repairs. The stage-1 range shunt has since grown to three R_S segments and a 150 um MR1, with R_R's segments at l = 1.5 um (see Design failures). The same command then gives 17.96 dB, 3.01 dB and -11.85 dB at code 4, and a gain step of 11.57 dB against 10.94 dB before, and at ss_cold, ss_hot and ff_cold the step is 12.08, 11.72 and 10.80 dB. Of the other benches only iip3 has been rerun, at ss_cold, where the schematic view gives -5.46 dBm against -7.02 dBm before. The inductors stay outside and are not part of that area. Device bodies come from the kit's own generators in a batch Magic session, and `layout/notalo_core.py` places and wires each of them at explicit coordinates from one device table, by signal flow:

- RFIN enters on the west edge beside C_IN, and LGA, GATE, SRC, OUT1, MID, G2 and OUT2 leave on the south edge beside the devices they serve. RFOUT leaves on the east edge beside C_OUT.
- M2's fingers stand above M1's, shifted by one strip, so each M1 drain meets an M2 source on a short met2 column. M1 and M2 are still two arrays, so the cascode node carries two contact sets.
- GATE and G2 run on met3 straps along the gate rails of M1 and M3, fed at every finger gap and at both ties.
- M3's sources and C_VM's top plates share one met5 VDD sheet, and one met5 VSS plane runs from the VSS pin and the follower tail over the bank to C_MID. A VSS landing sits beside SRC.
- A p+ ring surrounds the cascode and MB's first half and an n-well ring surrounds M3, each strapped to its supply along its length.
- MB's two halves sit at the ends of M1's and MT's rows, the CASG divider is interleaved, and the trim bank is one row of 9.4 um unit capacitors over their switches in the order B2 B1 B2 B0 B2 B1 B2 with a dummy at each end.

`signoff run signoff/notalo_core.toml` checks DRC, LVS and the core alone on its RC extraction (core_function, a tone in high gain at code 4: 15.49 dB at ff_hot to 19.54 dB at ss_cold, 18.07 dB at tt, in the CI run at f4f5a37 with a 15 ns tone at a 2 ps step). The tone is now measured over 8 periods after its 5 ns of settling, at a 4 ps step, which gave 18.070 dB at tt against the longer run's 18.073 dB, in 114 s against 438 s (`signoff sim`, RC extraction, not a CI run).

## Wiring table

Each resistance path of the wiring table carries its contacts' part in ohms and the count of contacts on it. signoff reduces Magic's resistor network before it writes the RC netlist, and the reduction folds every contact into the wires around it. Magic's own netlist of the same extraction, which `signoff extract` leaves beside it, keeps most contacts as resistors at the values of Magic's rules (185 ohm a licon on n+ diffusion or n-tap, 585 ohm on p+ or p-tap, 152 ohm on poly, 9.3 ohm an mcon, 4.5 ohm a via, 3.41 ohm a via2 or via3 and 0.38 ohm a via4). The command reads that netlist onto the RC netlist's nodes, checks that it gives the RC netlist's resistance for each path within 0.1 %, and takes the contacts' part as the path's resistance less the same with every contact resistor shorted. The count is the contact resistors that carry the path's current. Magic already folds some contacts into star points of its own, which then count as wire, so the part is a lower bound. On the transistor strips Magic keeps one such resistor at each level of a strip, so the count there is of strips rather than of cuts.

From `make layout` on the drawing in use (RC extraction, operating points at tt and ff_hot). Every port not listed (RFIN, LGA, RFOUT, G2, FG and the OUT1 and OUT2 ports to all their terminals) is within its budget, and so is every current density.

| Path | Resistance | Budget | Contacts' part | Contacts |
|---|---|---|---|---|
| SRC to M1 | 1.472 ohm | 0.5 ohm | 1.025 ohm | 59 licon n+, 59 mcon, 59 via1 |
| OUT1 to M2 | 2.101 ohm | 1 ohm | 1.042 ohm | 58 licon n+, 58 mcon, 58 via1 |
| OUT2 to M3 | 1.593 ohm | 1 ohm | 0.686 ohm | 700 licon p+, 700 mcon, 840 via1 |
| Cascode node, M1 to M2 | 2.575 ohm | 1 ohm | 2.037 ohm | 117 licon n+, 117 mcon, 117 via1 |
| FS, MF to MT | 3.495 ohm | 1 ohm | 2.805 ohm | 146 licon n+, 146 mcon, 167 via1 |
| M1's gate | 2.540 ohm | 3 ohm | 0.724 ohm | 232 licon poly, 232 mcon |
| M3's gate | 1.638 ohm | 3 ohm | 0.298 ohm | 560 licon poly, 560 mcon |

The DC drop stays within 10 mV on every net at tt except X1 (12.6 mV), OUT1 (10.4 mV) and FS (13.6 mV), and at ff_hot it reaches 15.5 mV on X1 and 16 mV on FS. Most of what misses is the contacts of the device strips themselves. Each miss stands in `signoff/pending` (wiring_budgets) with both parts.

## Wire loads

The schematic view (the iip3, headroom, supply and tone benches, the schematic half of the views bench, `make sim` and the crossings' supply, headroom and iip3 runs) uses the top cell `notalo_wired`, which places `notalo_wires` between the core and the inductors and harness ports. The harness's DUT line is pointed at it in those decks alone. Every run on the extracted core keeps `notalo` and carries no wire load.

The schematic core `notalo_core` holds VDD, VSS and MID as one net each, so it cannot carry the wires that M3, the bank and stage 1 close their loops through, nor the ground wires that lift the bias and the follower, nor the range shunts' wires. `notalo_wired` therefore holds the core as `notalo_split_core`, which is `notalo_core` with twelve of its connections on nodes of their own, and a test checks that joining them again gives `notalo_core` line for line:

| Split node | Terminals |
|---|---|
| VDD_GAIN, VSS_GAIN, MID_GAIN | the supply, ground and MID pins of the gain block: M3's sources, the bank's switches and C_T, R_T2 and R_SH |
| MID_INPUT | the input block's MID pin: R1 and C_T1 |
| VDD_CVM, MID_CVM | C_VM's two plates |
| MID_CMID, VSS_CMID | C_MID's two plates |
| VSS_BIAS | the bias block's ground pin: MA's, MA2's, MSH's and MB's sources, C_VB and C_CG |
| VSS_FOLLOWER | the follower's ground pin: MT's sources |
| OUT1_RANGE, OUT2_RANGE | the range block's pins on OUT1 and OUT2: C_R1 and C_R and their 100 kohm ties |

Everything else on VDD, VSS and MID (the supply of the bias, the range shunts and the follower, the decoupling and the bodies) stays on the port node where the bond wire, Ls, L1 and L2 join.

| Ports of `notalo_wires` | Use |
|---|---|
| RFIN, LGA, GATE, SRC, OUT1, OUT2, RFOUT, each with NAME_CORE | outer node and core-side node of a net that joins the outside, with its series resistance between them |
| OUT1_RANGE, OUT2_RANGE | the range block's pins, behind the port wires to C_R1 and C_R and the wires of N3 and N4 or N1 and N2 |
| G2, FG | core ports that join nothing outside |
| X1, FS, N1 to N4, B0, B1, B2 | inner nets of the core, which `notalo_wired` reaches by hierarchical name (such as `xcore.xrange.N1`) |
| VDD, MID and the split nodes | the supply loops |
| VSS | ground of every load, and the port node of the VSS loop |

`python -m notalo.wires --netlist build/extracted/notalo_core.spice` writes the cell from the RC extraction of the drawn core, and it reads the netlist through `notalo/wiring.py`:

- The series resistance runs from the port node to M1's gates on GATE, to M1's channel terminals on SRC, and to every current-carrying terminal on the other nets, the range shunt's apart. OUT1 and OUT2 are tanks: the inductor's current, Q times the signal, flows into capacitors that mostly sit near the port, while M2 and M3 drive them as current sources.
- Each range shunt is a chain from its port through C_R (C_R1), N1 (N3), the shunt resistors and N2 (N4) to its switch. Its node sits behind the port's wires to the MIM and each chain net's wires from the devices before it to those after it, which in low gain carry the shunt current in series.
- RFOUT's series resistance adds FS's wires from MF's sources to C_OUT's plates (2.26 ohm), which carry the follower's output current in series with RFOUT's own.
- On VDD, VSS and MID, the terminals of each split node are shorted together, every other node of the net's wires is eliminated, and what remains is one resistor between each pair of the port node and the split nodes. This is the wires' exact resistive network between those nodes. The terminals that stay on the port node are taken as sitting there.
- Every extracted capacitor of a placed net or of VDD, VSS and MID is counted, including the metal3-to-metal4 overlap that Magic adds beside each MIM. The devices themselves, MIMs among them, stay in the cells.
- A capacitor plate on VDD, VSS or MID is shared among that net's port and split nodes by its node's potential with each of them held at 1 and the others at 0. The supplies' capacitance to each other (1.5 pF from MID to VSS, 1.3 pF from MID to VDD and 0.9 pF from VDD to VSS) is carried in the same way.
- The bias, control and decoupling nets that are not placed are AC grounds.
- Couplings between placed nets of 1 fF or more are kept as capacitors between them. Smaller ones go to ground at both ends.
- On a net with a series resistor, each capacitor is shared between the two ends by its node's potential along the wire from the port to the terminals.

N1, N3 and B0 to B2 are placed because the overlap beside the range shunts' and the bank's MIMs couples them to OUT1 and OUT2, and taking it to ground would detune both tanks. N2 and N4 sit behind C_R, C_R1 and the shunt resistors, so in high gain their 70 and 40 fF of wire load OUT2 and OUT1 as if they were on them. The schematic holds every device of a net on the core side. A port node that is itself a terminal gives a zero-volt source instead of a resistor.

The leaf blocks write each transistor as one drawn finger with `m` and `mult` at its finger count, and give it its share of the drawn junctions (strips 0.33 um long between gates and 0.31 um at an array's ends). The kit's corner shift of VTH scales with the instance's `w`, so the same devices written with `nf` at their whole width drew about 10 % less current at ff_cold than the extraction's single fingers, and its body network made M3's drain 7 fF and 0.33 mS heavier at tt. `m` with `mult` gives the extraction's fingers exactly and one mismatch draw of the whole device's area, as `nf` did. LVS matches.

What the schematic view does not carry: the wire resistance of the bias, control and decoupling nets, of the supply of the range shunts and the follower, of the inner nets X1, G2 and B0 to B2 (their capacitance is carried), and the spread of each series resistance and supply loop over the fingers and plates it joins, which the schematic sees as one node. On the RC extraction at tt, code 4, with every wire of OUT2 or of VDD shorted, S21 at 2.44 GHz rose by 0.42 and 0.48 dB, while shorting the same loads in the schematic view raised it by 0.27 and 0.25 dB. Together with X1 these account for most of what high gain still gains in the schematic view. They were found in single AC runs outside CI.

`make layout` regenerates the cell from the present extraction into `build/layout/notalo_wires.spice` and says whether it equals the committed one, and a test of `make test` (which runs `make layout` first) fails when the committed cell differs from the extraction or when there is no extraction. After a change to the drawing, run `python -m notalo.wires` and commit `cells/notalo_wires.spice`. The committed cell is from the drawing at this commit, whose supply loops are:

| Loop | From the port node | Between the split nodes |
|---|---|---|
| VDD | 2.38 ohm to M3's sources, 0.0073 ohm to C_VM | 2.34 ohm |
| VSS | 2.81 ohm to the gain block, 0.510 ohm to C_MID, 35.3 ohm to the bias, 2.30 ohm to the follower | 0.243 ohm from the gain block to C_MID, 11.7 ohm from C_MID to the bias, 133 ohm from the bias to the follower |
| MID | 2.01 ohm to the input block, 23.0 ohm to the gain block, 9.94 ohm to C_MID, 21.9 ohm to C_VM | 0.0139 ohm between C_MID and C_VM, 5.19 ohm from the input block to C_MID |

The range shunts sit 5.70 ohm (OUT2) and 9.43 ohm (OUT1) behind their ports, of which N2's and N4's wires from the shunt resistors to the switches are 4.71 and 7.18 ohm.

The views bench (`signoff sim signoff/notalo.toml views --corner C`, one run a corner) on this drawing, before the mending (CI run at f4f5a37) and after it:

| Difference, schematic view against RC extraction | Bound | Before, five corners | After, five corners |
|---|---|---|---|
| High-gain S21 at 2.44 GHz | 0.5 dB | 1.38 to 1.59 dB, schematic lower | 0.68 (ff_hot) to 1.01 dB (ss_cold), schematic higher |
| Low-gain S21 at 2.44 GHz | 0.5 dB | 1.47 to 2.10 dB | 0.01 to 0.14 dB |
| NF at 2.44 GHz | 0.2 dB | 0.08 to 0.22 dB | 0.03 to 0.06 dB |
| Largest peak difference | 15 MHz | 45 to 47 MHz, schematic higher | 9.1 to 13.5 MHz, schematic higher |
| Chosen code | the same | one higher at ss_hot | the same at every corner |
| Supply current | 2 % | 0.65 to 4.3 % | 0.63 to 0.92 % |
| MID | 10 mV | 4.4 to 11.6 mV | 3.3 to 5.0 mV |

## Model

`model/notalo.va` is the IP as a small-signal network of its blocks, with a cubic term in each of the three transconductors (M1, M3 and the follower MF), compiled by OpenVAF. It has one section a block: the input network (C_IN, Lg and Ls with their Q = 10 losses, C_gs with C_EX, M1 into the cascode node and M2 out of it), stage 1's load at OUT1, the gain stage (C_C2, M3's transconductance and output conductance, R_T2 and the tank capacitance), the trim bank (each bit's unit capacitors over its switch, on or off), the two range shunts (C_R, R_R and the switch, on or off), the follower into 50 ohm, and the MID and supply bypass. Each branch is a conductance with a capacitance, and each transconductance carries its delay as a negative capacitance.

The model bench (`benches/model.py`, code in `notalo/model.py`) fits every value at the corner of its run:

- One run of the whole circuit (extracted core, inductors and harness) gives the operating point, and with it the voltage of every net where the inductors join the core, and then S21 over the band in all sixteen states for the comparison.
- Block runs hold those nets at their operating voltages and drive one at a time from 2.2 to 2.7 GHz, at the reset state and again at OUT1 and OUT2 in every range and code. The held nets' currents and the probed inner nets (cascode node, CASG, follower source, bank and range switch nodes) give one equation a node that is linear in the element values, and a least-squares solve returns them. A second fit then moves them to the least error in the port admittances.
- DC sweeps of M1's and M3's gates in the held circuit, and of a copy of MF at its operating point, give the cubic terms. Each inductor's own AC run gives its inductance and loss.
- The model then runs the same harness in all sixteen states.

Each of the three ngspice runs reads its netlist once and uses KLU. It moves between states by `alter` on the harness's GMODE and TRIM drivers (the fast rf bench's state lines) and between drives by `alter` on the held nets' AC values, never by `reset`, which would read the RC netlist again. The block runs hold every port net, so Newton's method finds their operating points directly, and each point of a DC sweep starts from the last one. The runs of the whole circuit take the other benches' ten fixed source steps.

The fit magnifies the smallest differences in its runs. Sign-off extracts the core afresh for each `signoff sim`, and four extractions of the present drawing held the same elements with the nets named and ordered differently. On them the model bench gave s21_err_db from 0.610 to 0.744 dB at tt and port_fit_error_pct from 0.30 to 13.0 %, with held voltages that differed by as little as 2e-10 V. On one and the same extraction, run by hand with sign-off's header and netlist, gmin stepping and the fixed source steps gave 0.6816 and 0.6812 dB. A model figure can therefore move by about 0.15 dB from one CI run to the next.

The bank's weights (the rows trim_bank_bit1 and trim_bank_bit2) come from a bench of their own, `benches/bank.py`. It finds the same operating point and makes the same block runs as the model bench, but only those with OUT2 driven in high gain at codes 0, 1, 2 and 4, and takes the susceptance that each bit adds at OUT2 at 2.44 GHz over bit 0's. A fault in the bank therefore reruns this bench and not the model's. On the RC extraction the fit does not pin down the model's own bank elements, because each bank node there is many nodes several ohms apart and the bits share 2.7 ohm of VSS wiring, so their fitted ratios (printed by the model bench as fit_bank_bit1_units and fit_bank_bit2_units) came out anywhere from 0.43 to 14 in our runs while the model's S21 stayed within 0.8 dB of the transistors' in all sixteen states.

`signoff sim signoff/notalo.toml model --corner tt` and `... bank --corner tt` on the RC extraction of the present drawing took 257 s and 26 s on a shared machine, with other benches running beside them. Reading the netlist once per run and KLU replace what would have been 57 reloads with `reset` (about 47 s each with the default solver). They gave:

| Figure at tt | Value | Row |
|---|---|---|
| model.s21_err_db, largest difference at 2.44 GHz over both ranges and eight codes | 0.610 dB | model_s21, at most 1 dB |
| model.s21_band_err_db, the same over 2.4 to 2.5 GHz | 0.621 dB | |
| model.fit_bank_bit1_units, model.fit_bank_bit2_units | 14.1, 0.429 | |
| model.port_fit_error_pct | 0.30 % | |
| bank.bank_bit1_units | 2.13 | trim_bank_bit1, 1.6 to 2.4 |
| bank.bank_bit2_units | 4.21 | trim_bank_bit2, 3.2 to 4.8 |

The bank bench on a copy with the planted bank fault (its patch applied and `make layout` run there) gave 3.18 and 3.15 units at tt, so trim_bank_bit2 misses and catches it (and trim_bank_bit1 with it). The other corners have not been run on the RC extraction.

Nothing comes from the IP's own S-parameters or from an earlier run. In the sign-off run on the capacitance-only extraction of the first drawing, the model's S21 at 2.44 GHz stayed within 0.11 dB of the extracted core's (ss_cold) and within 0.13 dB over the band. The tests fit a known network built from native ngspice elements, whose switched elements follow the control pins' voltages as the core's do, and a missing or garbled block run fails.

## Records

`make records` fits the model at each corner and runs on it what is too long for CI: the model's own trim search, and two-tone and single-tone sweeps in both ranges at the chosen code. `doc/records/` keeps the results with the command, date and commit that made them, and its README says how each figure was taken and where each sweep stopped.

The records in `doc/records/` now come from the model fitted on the RC extraction of the drawing in use, and they failed at every corner (`make records` at commit 8bdee81). The model's AC trim search picked the rf bench's codes at tt, ss_cold, ss_hot and ff_hot, but its transients stopped at the first point of every two-tone and single-tone sweep, with ngspice's timestep too small at the bond wire's node or at the model's follower gate. At ff_cold the model's own trim search refused, since its fitted bank moves the peak by 13 MHz from code 2 to 3. Both point at the fit on the RC extraction, whose branch conductances come out negative in places and whose bank elements the block runs do not pin down (see the model bench above). The model publishes no linearity figure until its fit is passive, and the row model_records in `signoff/pending` holds this. The low-gain IIP3 of the specification is judged on the schematic view by the iip3 bench alone.

## Use

```
make sim CORNER=ss VDD=1.62 TEMP=-40 GMODE=1 TRIM=5
make check
```

`make sim` prints S11, S21, NF and Rollett K at one condition, from 0.1 to 10 GHz at 10 points a decade and then over 2.4 to 2.5 GHz at 10 MHz steps. It simulates the schematic as the specification defines it, with junction areas and the wire loads (`notalo_wires` in `notalo_wired`), or the RC-extracted core in `build/extracted/` with `EXTRACTED=1`. Both ports are driven in turn in one ngspice session with KLU, and `.noise` runs after it in a second run without KLU. CORNER takes a corner of the limits file (tt, ss_cold, ss_hot, ff_cold, ff_hot) or a bare process (tt, ss, ff, with high passives at ss and low at ff). `make trim CORNER=ff` runs the trim search on the same netlist and prints the peak before trim, the chosen code and the peak after. `make tables` rebuilds the gm/ID tables in `tables/`, which are committed beside their generator. `make layout` draws the core into `build/layout/`, runs Magic's DRC and the LVS match with the RC extraction (into `build/extracted/`), and prints the DRC count, the LVS result, the area and the wiring table. It fails on LVS, and on DRC unless `signoff/pending` holds the row notalo_core:drc, and a missed wiring budget is printed, never a failure. `make layout-png` redraws `doc/notalo_core.png`. `python -m notalo.wiring --netlist NETLIST --wires TABLE --gds GDS` prints the wiring table of a core extracted with wire resistance (port-to-terminal and gate resistance, DC drop at tt and ff_hot, current density and area) against the project's budgets. TABLE lists the layout's current-carrying conductors (net, layer, width, cuts, share of the net's current), which the layout script writes to `build/layout/wires.csv`. The command refuses a capacitance-only extraction. `make crossings` runs the crossings (`EXTRACTED=1` for the RC extraction in the rf bench, `JOBS=N` for parallel runs) and rewrites `doc/crossings.md`. `make check` runs `make layout` and then the pytest suite, so that the wire loads are compared with the extraction just made, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make model CORNER=ss_hot` fits the model at one corner from block runs of the extracted core and prints its S21 at 2.44 GHz against the transistors' for both ranges and all eight codes, with the worst difference over the band. `make records` makes the linearity and trim search records with the model at the five corners (`JOBS=N` for parallel corners) and rewrites `doc/records/`. `make datasheet` writes `doc/datasheet.md` and its plots from the run in `build/signoff/notalo` (`RUN=` for another), which it makes first when the folder holds none, and from `doc/records/`. It names the view that each row comes from, shows the rows in `signoff/pending` as open with their reason and the rows without a bench as not built, and refuses a run that lacks a figure of any other row.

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
| bank | command | `benches/bank.py` | block runs of the extracted core |

Sign-off hands a command bench the netlists of the blocks that its bench lists: the RC extraction for `notalo_core`, and the schematic for the leaf blocks and `notalo_wires`, to which the bench adds the levels above them. It refuses a deck whose own text does not instantiate the blocks that its bench lists, and the leaf blocks sit inside the core, so the schematic view's plain decks (`supply.sp`, `tone.sp`) run through `benches/schematic.py`, which swaps their cell includes for those netlists and points the harness at `notalo_wired`.

On the RC extraction (970 transistor fingers, about 33,000 resistors) every analysis but `.noise` runs with `.option klu`, since KLU breaks `.noise`. A bench reads the netlist once, in one ngspice session that takes its commands in turns, and moves between trim codes, ranges and port drives by `alter` on the harness's own sources (`lna.harness_state`), never by `reset`, which reloads the netlist. Even after an `alter`, ngspice finds each operating point from zero, where Newton's direct attempt fails on the whole circuit, so sessions go straight to ten fixed source steps (`lna.SESSION_OPTIONS`): 2 to 3 s at tt, against 9 to 13 s by gmin stepping and about 5 s by adaptive source stepping, and the same point within 0.1 mV at ss_cold and ff_hot. A run whose operating point came from a transient is refused. The rf bench sweeps all eight codes, picks one, runs both ports in both ranges at that code in the same session, and then runs `.noise` at it in a second run without KLU. Its figures agree with those of the earlier bench, which ran `reset` for each code with the default solver, within 0.001 dB at tt on the same extraction.

The views bench runs, at every corner and in each view, an operating point, the eight-code sweep, both ports in both ranges at the extracted view's chosen code and `.noise` at that code. It prints both views' figures and each difference as a magnitude, and the project's own rows bound them.

| Figure | Bound |
|---|---|
| S21 at 2.44 GHz at the extracted view's code, each range | within 0.5 dB |
| NF at 2.44 GHz | within 0.2 dB |
| Each code's high-gain peak frequency | within 15 MHz |
| Chosen trim code | the same |
| Supply current, from an operating point | within 2 % |
| MID, from an operating point | within 10 mV |

Run times from the fresh-clone CI run at commit f4f5a37 on eight cores (`bash .ci/run`, 47 min 55 s in all). Sign-off runs a bench's corners and mismatch samples side by side, one thread each. The longest pole is the model bench, whose block runs and sixteen states on the RC extraction find each operating point by gmin stepping, and the planted bank fault reruns it at every corner (the faults took 941 s). A CI run therefore takes longer than the 30 minutes aimed at, which stands in `signoff/pending` (ci_time).

| Bench | Netlist | Runs | Each run | From first start to last end |
|---|---|---|---|---|
| rf | RC extraction | 15 (5 corners, 10 mismatch samples) | 194 to 390 s | 669 s |
| model | RC extraction | 5 | 462 to 697 s | 855 s |
| views | both views | 5 | 135 to 271 s | 438 s |
| tone, `notalo_core.toml` | RC extraction | 5 | 455 to 477 s | |
| iip3 | schematic view | 5 | 44 to 55 s | 107 s |
| tone | schematic view | 5 | 5 to 7 s | 29 s |
| supply | schematic view | 30 | 1 to 2 s | |
| headroom | schematic view | 5 | 1 to 2 s | 6 s |

We then cut the work of the benches on the RC extraction without moving a figure. One run of each bench at tt, with `signoff sim ... --corner tt` on a shared machine with other runs beside it, before (commit 237d353) and after; these are not CI runs:

| Bench | Before | After | Largest change of a figure |
|---|---|---|---|
| rf | 273 s | 123 s | 0.0002 dB in S21, 0.0002 dB in NF |
| model | 526 s | 257 s | 0.0005 dB in s21_err_db on the same extraction (see the model's section) |
| views | 177 s | 90 s | 0.003 dB in S21 and NF, 0.05 MHz in a peak, 0.09 mV in MID |
| bank (the rows trim_bank_bit1 and trim_bank_bit2, from the model before) | part of the model's | 26 s | none (2.13 and 4.21 units) |
| tone, `notalo_core.toml` | 438 s | 114 s | 0.003 dB |
| iip3 | 40 s | 36 s | none |

The operating points make most of the difference: ten fixed source steps on the whole circuit, and Newton's direct attempt in the block runs, whose DC sweeps had found the whole operating point again at every point. Dynamic gmin stepping failed at tt but not at ss_cold or ff_hot, so the other corners gain less: the rf bench at ss_cold went from 195 s to 169 s, and its figures moved by up to 0.006 dB in S21 and 0.005 dB in NF. At ff_hot the views bench's figures moved by up to 0.003 dB, 0.06 MHz and 0.11 mV, and the model bench ran at ss_cold in 244 s (s21_err_db 0.769 dB). The planted bank fault now reruns the bank bench alone, about a minute at each corner with the extraction, in place of the model bench. From these runs we expect a CI run of about 21 to 24 minutes, which no CI run has shown yet. A `.noise` in the session after `option sparse` gave the same spectrum as the separate noise run but took 61 s against 26 s, so noise keeps its own run.

Every bench shares `benches/harness.sp`: a 50 ohm source at RFIN, a noiseless 50 ohm load at RFOUT, VDD through a 1 nH, 0.1 ohm bond wire, IREF of 100 uA from VDD, and GMODE and TRIM through 1 kohm. The S-parameter, noise figure and IIP3 extraction, the trim picker and the crossings run are in the `notalo` package.

| Planted fault | Patch | Caught by |
|---|---|---|
| R_FB fed from MID instead of the shifted tap, in the schematic and the layout's device table (LVS of the drawn core fails too) | `tests/faults/rfb_to_mid.patch` | mid_node (0.59 V at ss_cold) |
| Bank bit 0's switch drawn on bit 1's drain net | `tests/faults/bank_bit0_drain.patch` | LVS |
| One of bank bit 2's unit capacitors moved to bit 1 with its switch, in schematic and layout alike | `tests/faults/bank_bit2_unit_on_bit1.patch` | trim_bank_bit2 (3.15 units at tt, from the bank bench's block runs of the RC extraction) |
