# Design failures

Each entry is a failure met while designing Notalo, with its cause and the fix that went in.

## Input stage and bias

- **M1 at 4.45 mA instead of 5.0 mA at tt.** MB sits at VDS 0.89 V and M1 at about 0.5 V, and at L = 0.15 um gds/ID is 0.46 /V, so the 50:1 finger ratio loses 10 %. Raising the CASG tap from 0.4 to 0.5 of VDD - MID brought M1 to 4.61 mA. The rest stays, because the ratio is set by fingers.
- **Re Zin of 38.5 ohm, A0 of 1.0 and a stage NF of 3.4 dB at the planned C_gs + C_EX of 0.6 pF and Ls of 0.6 nH.** The effective gm/C_t was lower than the architecture's budget assumed. C_EX went from 0.50 to 0.35 pF, Lg to 8.5 nH, Ls to 0.67 nH and R1 to 41 ohm.
- **R1 took 0.50 of F - 1 in that first cut.** The stage gain A0 was only 1.0, so R1's noise was referred to the input with little gain ahead of it. Setting A0 to 1.5 with R1 = 41 ohm brought its share to 0.31.
- **L1 of 3.3 nH could not resonate OUT1.** OUT1 carried only 0.45 pF. C_T1 of 0.84 pF from OUT1 to MID was added.
- **Stage 1 IIP3 of -3.7 dBm at ss_cold with the CASG tap at 0.4.** M1 had only 0.13 V of saturation margin at MID = 0.78 V. The tap moved to 0.5, which gave -1.9 dBm, at the cost of M2's margin at a point (MID 0.75 V with VDD 1.98 V) that the self-bias never reaches.
- **`.noise` printed no per-device breakdown.** ngspice 45 prints the contributions only when .noise is given its points-per-summary argument.
- **Supply current sigma of 8.8 % over 10 mismatch seeds at tt.** MB was one 2.5 um finger. It is now four fingers at 400 uA, fed by a current gain stage from IREF (MA and MA2 at L 1 um, MP1 and MP2 at L 0.5 um), which costs 0.5 mA of reference current. MT went from 44 to 42 fingers to keep the total at 9.23 mA at tt.
- **PB at 0.15 V with the gain stage's pfets at L 2 um and W/L 2.** MP1 needed 1.65 V of VSG for 50 uA. At L 0.5 um and W/L 96 it needs under 1.2 V at ss_cold.
- **Supply current sigma still 4.6 % with MA2 at half of MA.** MA2 is now equal to MA, and MB's fingers are split between M1's and MT's arrays.

## Gain stage, trim and range

- **NF 4.34 dB at ss_hot and low-gain IIP3 -7.84 dBm at ss_cold in the first circuit.** Stage 1's gain of 1.6 left R1 and M3 as large as M1 in the noise, and M3's gate swing made most of the third-order product in low gain, so more gain ahead of M3 helped NF and hurt IIP3. The range switch now also shunts OUT1 in low gain (about 100 ohm through C_R1 and MR1), which lets R1 rise for high gain alone. The attempts, each from `signoff sim signoff/notalo.toml rf` and `iip3` on the schematic:
  - R1 59 ohm with the OUT1 shunt and the old five-segment OUT2 shunt: NF 3.96 dB at ss_hot and IIP3 -6.09 dBm at ss_cold, but a step of 16.7 dB at ss_hot.
  - Three OUT2 segments: step 13.9 to 14.5 dB, IIP3 at ss_cold unchanged at -6.1 dBm.
  - One OUT2 segment: step 8.3 to 9.6 dB, and IIP3 fell to -8.1 dBm at ss_cold and -9.5 dBm at ff_hot. A low-gain S21 near 10 dB loads M3's drain and the follower with swing, so most of the step has to stay at OUT2.
  - Two OUT2 segments and two OUT1 segments: step 10.9 to 12.7 dB and IIP3 -6.3 dBm at ss_cold, but ff_hot became the worst corner at -7.4 dBm, with M3 only 0.12 V above VSDsat at 1.98 V (below).
  - With the constant-shift tap, R1 of 80 ohm gave -7.6 dBm at ss_cold and 70 ohm gave -7.0 dBm with NF 3.71 dB at ss_hot. R1 is 70 ohm.
- **M3 0.12 V above VSDsat at ff_hot, 1.98 V.** The divider tap at 0.75 MID moved MID by 1.33 V per volt of supply (1.6 V at ff_hot, 1.98 V). The tap is now a constant 0.24 V below MID, set by 12.5 uA from the reference through R_SH, so MID follows VDD one for one (1.46 V at ff_hot, 1.98 V, M3 0.27 V above VSDsat) and low-gain IIP3 at ff_hot rose from -7.4 to -1.6 dBm.
- **The trim was centred low and each code moved the in-band S21 by under 0.5 dB.** With L2 at 3.3 nH, M3's output resistance loaded the tank to a Q of about 2.5. L2 went to 2.2 nH with C_T at 0.92 pF, and the bank's unit to an 8.6 um MIM square over a 48 um switch. A 7.6 um unit left ff_cold and ff_hot on code 7, the end of the range, and a 9.0 um unit stepped the low codes by up to 99 MHz. The 8.6 um unit picks codes 2 to 6 over the corners, with code 4 at 2.45 GHz at tt.
- **The trim picker refused every corner after the bank grew.** Its designed step was the old 34 MHz, and the new bank moves the LNA's peak by 49 to 89 MHz a code. The designed step is now 60 MHz.
- **MID at 0.58 V at ss_cold, 1.62 V, with k = 0.8 and a 300 um M3 (gm/ID 6).** The pfet threshold is 0.92 V there. M3 went to 700 um and k to 0.75.
- **M3 34 mV above VSDsat at ff_hot, 1.98 V, with k = 0.70, and A2 down to 2.4.** MID rises by 1/k per volt of VDD and eats M3's VSD. k = 0.75 balances this against MID at ss_cold.
- **The bank could not reach ff_cold with a 5.1 um unit and a 20 um switch.** The off capacitance was 17 fF, not 10 fF, so the LSB was 42 fF. A 5.6 um unit with a 24 um switch gives 50.6 fF, and C_T moved towards code 3.
- **A2 of 4.1 with R_T2 at 1.3 kohm.** M3's output resistance is only about 170 ohm at VSD 0.6 V, so R_T2 became 9.5 kohm, light damping only.
- **res_high_po is about 325 ohm/sq plus 700 ohm a head at w 0.35, not the 2 kohm/sq first assumed.** Every resistor was sized from an operating point of the kit model.
- **A step of 9.6 dB at ff_cold with a 42 ohm shunt.** The shunt went to 35 ohm in the block bench, and then back to about 45 ohm in the whole circuit (below).

## Whole circuit

- **OUT1 resonated at about 2.2 GHz.** The input stage had been sized for 0.35 pF of gain stage input at OUT1, but M3's Miller-loaded gate behind C_C2 presents 0.70 pF. C_T1 went from 0.84 to 0.49 pF.
- **The trim picker refused ff_hot once R1 was raised.** The rule was written with the tank's own step of 48 MHz, but the input match and OUT1's resonance hold the LNA's peak back to 24 to 42 MHz a code. The designed step of the picker is now that of the LNA's peak, 34 MHz at tt.
- **NF of 4.59 dB at ss_hot with R1 = 41 ohm.** A .noise breakdown gave M3 0.49, M1 0.43, R1 0.44 and Lg's loss 0.32 of F - 1. R1 = 48 ohm brought NF to 4.26 dB but low-gain IIP3 at ss_cold to -8.6 dBm. 150 pF of lvt MOS capacitance at MID did not help IIP3 at ss_cold, where MID is too low to invert it. R1 = 44 ohm meets both.
- **The command benches ran in ngspice's default mode and the plain decks in the kit's HSPICE compatibility mode.** In that mode a multi-finger device is binned by its finger width, so the same deck gave 9.33 mA in one mode and 8.27 mA in the other, and NF and the step moved by up to 0.6 dB. The runner now writes `set ngbehavior=hsa` beside every deck.
- **M1 carried 4.27 mA and MT 3.86 mA at tt in that mode, against 5.0 and 4.0 mA planned.** M1 and MT sit at a lower VDS than MB. M1 went from 50 to 58 fingers (4.9 mA at tt) and MT from 40 to 44 fingers (4.2 mA), both from a .op of the whole schematic. The step then rose to 14.5 dB at ss_hot, so the range shunt went from seven to five segments.

- **The extracted core peaked at 2.14 GHz at code 4 against 2.45 GHz on the schematic.** The drawn OUT1 and OUT2 nets carry about 0.3 and 0.4 pF of wiring, device metal and MIM bottom plates (C_C2's at G2, C_R1's at N3, C_R's at N1), against the 20 fF a net of the first estimate. C_T went from 0.92 to 0.29 pF and C_T1 from 0.49 to 0.29 pF with L1 at 2.5 nH. C_T1 alone could not bring OUT1 back with L1 at 3.3 nH.
- **NF of 4.15 dB at ss_hot on the extracted core, against 3.70 dB on the schematic.** Runs on copies of the extracted netlist with one group of parasitics removed at a time put 0.45 dB on the GATE net (25 fF to VSS and 30 fF to SRC) and 0.2 dB on SRC. C_EX fell from 0.35 to 0.27 pF and Lg rose to 8.7 nH, which gave 3.70 dB. C_EX of 0.17 pF with Lg at 9.6 nH gave 3.25 dB but low-gain IIP3 of -7.8 dBm at ss_cold and S11 of -11.2 dB at ff_cold.

## Layout

- **The first batch `gencell` of a Magic session could not name its instance** ("Box tool must be present"). The script sets `box 0 0 0 0` in the edit cell before the first call.
- **A dummy finger's gate stub was dropped.** 3.9/1.3 truncated to two slots. The slot and via counts now carry a small epsilon.
- **An n-tap without its own n-well** gave "Can't overlap those layers" and nwell.4 errors. The tap cell paints its own n-well.
- **LU.2 and LU.3 failed on M3, the decaps and the bank**, with diffusion more than 15 um from a tap. Tap strips now run between the parts of each array.
- **capm.11 at the top-plate via.** The via3 landing sat 1.2 um from capm against 1.34 um. It moved 1.4 um below the bottom plate.
- **R_REF at l = 0.5 um broke poly.1a**, because the generator's body is then 0.34 um long. R_REF is 0.51 um in the cell and the layout, since LVS compares resistor length within 1 %.
- **The first extracted tone gain was 9.97 dB at tt.** Long shared tracks detuned both tanks. One stub per signal terminal per device part, signal tracks nearest the rows, trunks split between a west and an east spine, hairpin resistors and the signal end of each resistor on its lower pad brought it to 14.3 dB before the tanks were retuned.

## Benches

- **`sum()` is not an ngspice control-language function.** The tone and supply decks failed with "no function as sum with that arity". They now use `mean()` over the same windows.
- **`setplot noise1` names only the first noise run of a session.** The rf run reads the spectrum with `setplot previous` right after its one `noise` command, where the current plot is the integrated noise.
- **The headroom bench could not find its vectors.** ngspice writes a saved device quantity as `v(@m...[vds])`, so the lookup accepts either form.
- **`SIGNOFF ERROR: notalo_wires is not in library.cells`** once the wire loads left the library. A `[[cell]]` entry names it, which also keeps it out of the decks.
- **The planted R_FB fault stopped failing mid_node once the core was drawn.** The supply bench simulates the extracted core, which a patch to the schematic alone does not reach. The patch now changes the layout's device table too, so LVS still matches, and its build line redraws the GDS.
- **Every row on the extracted core read "met on the schematic".** inductor_q10 was listed as a block, and it has no layout. It is a model outside the core, so the benches include it themselves and it is no longer listed.

## Model

- **The first fit was 0.74 dB off at codes 0 and 7, with no coupling between the bank's switch nodes.** The units of the three bits are interleaved in one array, and the probes showed bit 0's node swinging less when bit 1 was on. Elements between each pair of bank nodes brought the worst state to 0.39 dB.
- **The linear fit alone left 0.39 dB, with the model high in every state.** Weighting each node's current balance by its own size pinned the cascode gate's elements at zero, since CASG barely moves, and small errors at inner nodes grew at the ports. A second fit now moves the values to the least error in the port admittances of every block run, which gave 0.09 dB at tt and 0.11 dB at ss_cold.
- **The compiled model put M3's delay in with the wrong effect.** `cm_m3*ddt(V(supply, g2))` on the branch from supply to out2 gave S21 0.14 dB away from the same network built from native ngspice elements, while a small test module of the same form was right, so the trigger was not found. Each control voltage now sits on a node of its own (`V(vsg3) <+ V(supply, g2)`), and the model agrees with the native netlist within 0.01 dB.
- **ngspice's B source gives zero for ddt() in AC analysis.** The native cross-check and the known network of the model's tests build each transcapacitance from an E source, a capacitor, a 0 V source and an F source.
- **M1's cubic term read 11 % low from the SRC current alone** in the tests' known network. The cascode node moves with the DC sweep and M1's output conductance carries part of the swept current, so the fit now subtracts that part with the probed cascode node.
- **Every transient of the model stopped at about 0.2 ps with "Timestep too small" on `implicit_equation_0`.** The switched branches multiplied `ddt(V)` by a level computed from the TRIM and GMODE pins, and OpenVAF made an extra equation for it. The charge now sits inside `ddt()` as the level times the capacitance times the voltage, and the two-tone runs complete. The AC figures did not change.
- **The model's low-gain IIP3 at tt is -1.7 dBm, against -3.2 dBm from the iip3 bench on the schematic.** The model carries a cubic term in each transconductor alone, so the even-order mixing and the nonlinear junction capacitances that add to IM3 in the transistors are missing. The linearity records are therefore marked as the model's and are not used for the IIP3 row.
- **ngspice could not load the OSDI library from a relative path**, because every run starts inside its own folder. The records code builds each path from the project root.
- **The model stops converging 2 to 4 dB above P1dB in high gain and near -10 dBm a tone in low gain.** Its cubic transconductances fold over where a transistor would clip. The records take no figure above the stop and list each stop with its level.
- **At ss_cold in low gain, IM3 lay under the numerical floor at -45 and -42.5 dBm a tone** (about -90 dBc at reltol 1e-5). The records leave out points below the first resolved IM3 and list them.

## Wire resistance

- **The drawn core failed on its RC extraction** (`signoff sim signoff/notalo.toml rf --corner tt` with `parasitics = "rc"`). The trim search refused, code 4's peak sat at the 2.0 GHz edge, S21 at 2.44 GHz was -18.9 dB, NF 24 dB and the supply current 7.1 mA. With every extracted resistor at 1 milliohm S21 came back to +19.2 dB, so the loss was the wiring. `python -m notalo.wiring` on that netlist gives 15.9 ohm from RFIN to C_IN, 14.1 ohm from SRC to M1, 24.0 ohm from OUT1 to M2, 37.2 ohm from OUT2 to M3, 48 ohm from G2 to M3's gates and 161 mV of DC drop on OUT2 at tt. The stack's 4.7 mA ran on 0.5 um met2 tracks through two via2 cuts at a time. The core is being redrawn as an RF floorplan, and until that drawing is tuned the sign-off stays on the capacitance-only extraction.
- **The first RF floorplan lost 5 dB to its wiring.** In single AC runs at code 4 on its RC extraction at tt (outside CI, with `lna.deck` and the harness), code 4 peaked at 13.2 dB at 2.32 GHz, against 18.0 dB at 2.38 GHz with every wire resistor scaled to a thousandth. Scaling one net at a time showed VSS alone worth 2.7 dB: the bank switches returned to C_MID's plate through a 0.7 um met2 bar about 100 um long. A met3 plane from the bank's lines up to C_MID's plate, with one drop in every unit, brought the peak to 15.2 dB at 2.42 GHz. What remains is mostly the kit's contact resistance (185 ohm a diffusion contact and 152 ohm a poly contact in Magic's rules), which puts 1.5 ohm between SRC and M1 and 2.1 ohm between OUT1 and M2 however wide the metal is.
- **Gate rails that stopped short of the bar they fed.** MB2's and MP1's diode connections met their met2 bars only in the drawing's intent: the tie's via stack and the bar were 0.4 um apart in height, so LVS reported the drain strips as a net of their own. Each tie now runs on met2 into its bar.
- **Shorts that DRC cannot see.** The first full drawing shorted VDD to FG (the follower's gate strap ran into MF's VDD bus), VDD to VB (MP2's supply stack landed on its drain riser), X1 to CASG (the cascode bar touched M2's tie stack) and a decap's gate to VSS across its tap ring. LVS found each one.
- **The RF floorplan missed NF at ss_hot on its RC extraction** (rf bench through `signoff sim`, code 2): 4.75 dB against 4.5 dB, with S11 -9.6 dB and zin 39 + j22 ohm. `python -m notalo.contributions --corner ss_hot --code 2` gave the output noise at 2.44 GHz as the source 38.4 %, M1 15.1 %, Lg's loss 10.5 %, M3 10.3 %, R1 9.2 %, M2 2.0 % and the wiring 6.9 % in all (SRC 1.4 %, VDD 1.1 %, G2 1.0 %, VSS 0.9 %, GATE 0.9 %). We made three attempts, each on the RC extraction:
  - The layout repairs alone: C_VM's top plates on one met5 sheet with M3's sources (VDD loop 2.32 to 1.24 ohm, of which about 0.7 ohm is M3's own source contacts), one met5 VSS plane from the pin and the follower tail over the bank to C_MID (3.59 to 0.44 ohm), gate straps along M1's and M3's rails fed from both ties (4.04 to 2.55 ohm and 3.12 to 2.50 ohm) and the rings strapped along their length. S21 rose by 0.5 dB at both corners, but NF stayed at 4.78 dB at ss_hot, because the straps added capacitance at GATE and SRC and moved the input match further off (zin 43 + j26 ohm).
  - R1 from 66 to 85 ohm with Lg at 7.8 nH: 4.16 dB. The stage-1 gain halves the share of M3 and R1, but on the schematic with the wire loads of that time the low-gain IIP3 at ss_cold fell from -5.97 to -7.38 dBm. Two shorter OUT1 shunt segments won back only 0.36 dB of it and were not kept.
  - Lg 7.0 nH and Ls 0.45 nH with the same R1: 3.82 dB at ss_hot, S11 -11.1 dB, zin 29 ohm. Lg's Q of 10 puts a tenth of the output noise in its loss, so a smaller Lg with the input real part near 30 ohm buys more NF than it costs in S11. The contributions are then the source 46.7 %, M1 17.7 %, Lg 10.3 %, M3 6.8 %, R1 6.8 % and the wiring about 4 %.
- **The trim search refused at every corner after the retune.** The drawn OUT2 net carries more fixed capacitance than the first drawing, so the bank is a smaller share of the tank and bit 0's step from code 6 to 7 fell to 25.5 MHz at ff_cold and 28.1 MHz at tt, under half the picker's designed step of 60 MHz. A 9.4 um unit (about 180 fF) and a C_T of 0.13 pF bring that step to 32 MHz at ff_cold and 35 MHz at tt. A 10 um unit shorted the bank's bit lines to its trim lines in this drawing and a 48 um bit-0 switch shorted TRIM0 to VSS, both found by LVS, so neither was kept. L2 of 2.45 nH moved no step by more than 2 MHz.
- **R1 at 85 ohm left low-gain IIP3 0.38 dB inside its limit** at ss_cold (-7.62 dBm, schematic view with the regenerated wire loads). R1 at 75 ohm gives -7.01 dBm there and NF 3.94 dB at ss_hot, so both keep at least 0.5 dB.
- **The model bench was killed at ss_cold in the first whole run on the RC extraction.** ngspice keeps every node of every analysis, about 150 MB an AC sweep on this netlist, so one block run grew to 5.5 GB and five corners at once ran the machine out of memory. Each sweep now starts with `destroy all`, and the same run peaks at 1.0 GB.
- **The schematic view did not track the RC extraction.** Its peaks lay 45 to 47 MHz high and its S21 1.4 to 2.1 dB low at every corner, and its supply current was up to 4.3 % off. Comparing the two views at tt one change at a time found six causes:
  - N2 and N4, behind the range shunts' resistors, were not placed, so their 70 and 40 fF of wire, which load OUT2 and OUT1 in high gain, were lost. This was the missing 3.5 % of OUT2's tank, and placing them brought the peaks within 5 MHz.
  - OUT1's and OUT2's series resistance ran to M2's and M3's drains (2.1 and 1.6 ohm), which put every tank capacitor behind the transistors' strip contacts, while the capacitors sit 0.4 to 1.2 ohm from the port. It now runs to every terminal but the range shunt's.
  - The kit's corner shift of VTH scales with the instance's w, so a transistor written with nf at its whole width drew about 10 % less current at ff_cold than its extracted fingers, and its body network made M3's drain 7 fF and 0.33 mS heavier. The leaf blocks now write one drawn finger with m and mult at the finger count, with the drawn junctions (strips 0.33 um long, not 0.29 um).
  - MB's and MT's sources sit 7 and 9 mV above the VSS pin on the drawn ground, which raises VB and M1's current. The bias and the follower now have ground nodes of their own, and supply current and MID agree within 0.75 % and 4.5 mV.
  - The supplies' capacitance to each other (1.5 pF MID to VSS, 1.3 pF MID to VDD, 0.9 pF VDD to VSS) was dropped, and the RF nets' capacitance to VDD and MID was taken to VSS. Both now land on the loop nodes by their place along the wires.
  - The range shunts carried none of N1 to N4's wires (4.7 ohm on N2 and 7.2 ohm on N4), which left low-gain S21 0.6 dB low. The range block's pins on OUT1 and OUT2 now sit behind them, and FS's 2.26 ohm from MF to C_OUT is added to RFOUT's series resistance.
  The views bench now meets every bound at every corner but high-gain S21, which lies 0.68 to 1.01 dB above the extraction. Shorting the wires of OUT2 or of VDD gains 0.42 and 0.48 dB in the extraction but 0.27 and 0.25 dB in the schematic view, so the lumped loads carry only part of those nets' spread. Not yet mended.
- **The RF floorplan was never DRC clean.** `make layout` ran Magic's full rules on the hierarchy as read from the GDS and reported no error, while the flat check of the whole core finds 479 error areas, and signoff's KLayout deck 672 violations in 15 rules (poly.2 340, via3.1_b 140, via3.2 75 and more). The script now flattens the core before its check.
- **The flat check's violations came from a few drawing habits.** The pfet bodies' fingers without a pad on one side stopped 25 nm short of the poly rail there, cut arrays drawn over each other merged into long cuts, resistor pieces stood 0.73 um apart in rpm against 0.84 um, the bank's MIMs sat 1.04 um from their neighbours' bottom plates against Magic's 1.34 um, and the wide met3 buses kept 0.3 um where 0.4 um is needed. The rail now reaches the finger ends, a cut is left out where an earlier array already has one, and the resistor pitch, the bank pitch and the bus edges follow the rules, which with a few single boxes brought Magic's flat check and signoff's DRC to zero. Every path of the wiring table moved by under 0.5 % except M3's gate, which fell from 2.50 to 1.64 ohm because each of its fingers had been fed from one end only.
- **M1 and M2 are still two arrays.** The cascode node keeps two contact sets, 2.58 ohm of which 2.04 ohm is contacts, because the dual-gate array that the kit's generator cannot draw was not drawn. The wiring table lists it over its 1 ohm budget.
- **Low-gain IIP3 at ss_cold fell to -8.60 dBm, under its row of -8 dBm, once the schematic view's wire loads were mended** (`signoff sim signoff/notalo.toml iip3 --corner ss_cold`). The old view's low-gain S21 lay 1.5 to 2.1 dB below the extraction's, which had flattered its -7.01 dBm. Trials on the mended view found the stage-1 shunt to be the lever. A third R_S segment alone gave -7.71 dBm, MR1 from 20 to 30 fingers alone -8.15 dBm, a third R_R segment on OUT2 alone -8.22 dBm, and R_S segments of half length -8.06 dBm. A third R_S segment with MR1 at 30 fingers gave -7.06 dBm but a step 1.3 dB larger, so the OUT2 shunt's two segments went from l = 1 to 1.5 um to give part of it back, which gave -7.30 dBm with a step 0.55 dB larger than before. That change went in, with MR1 lifted 7 um in its n-well above the third segment. On the RC extraction (`rf`, `--samples 0`) the step rose from 11.49 to 12.08 dB at ss_cold and from 10.11 to 10.80 dB at ff_cold, and the band's lowest high-gain S21 fell by 0.21 dB at ss_cold, of which runs with one change undone put 0.14 dB on MR1's size and 0.08 dB on the longer R_R segments. On the merged schematic view, with the wire loads regenerated from the drawing in use, the iip3 bench gives -7.16 dBm at ss_cold and -5.11 dBm at ss_hot.
- **The wire loads changed between two extractions of one GDS.** The extraction puts each coupling of a net in equal parts on a few of its nodes and picks among alike nodes, such as the plates of one MIM array, afresh on each run. On one CI run a quarter of MID's plate capacitance, about 380 fF, landed on one of C_MID's plates instead of one of C_VM's, so `cells/notalo_wires.spice` moved it from MID_CVM to MID_CMID and no longer matched the committed cell. The two nodes are 0.014 ohm apart, as are VDD's port node and C_VM's plate at 0.007 ohm. Split nodes joined by under 0.1 ohm now pool a plate's share and divide it by their device terminals. 23 runs of `signoff extract` on the same GDS, one of them with the shift, now give the same cell.

## Start-up calibration blocks

- **The detector's 0.5 dB step at -35 dBm is half the square law's.** We expected about 1.4 mV from 41 mV at the rectifier's gate, and the first nfet_01v8 follower gave 0.55 mV. Its source sits 1 V above its body and it ran at 4 uA/um, so the effective slope is near 70 mV rather than 35 mV. The body tied to the source (as in a deep n-well) gave 4 % more, half the bleed current gave 6 % more but settled in 41 ns, and a low-threshold device gave 18 % more, which we kept (685 uV).
- **A hold switched onto the preamplifier's input capacitor lost its level.** The first comparator held the preamplifier's output on 0.25 pF and switched it onto C_S's plate in every zeroing, and each time C_S's charge moved the hold: 126 mV in one sweep. The hold is now C_S itself, zeroed at each take.
- **PMOS zeroing switches at 0.7 V did not conduct.** With their bodies at VDD their threshold rose above the 0.7 V of gate drive, so M3 was never zeroed and the latch's reference sat at 0.2 V. These switches are NMOS now.
- **The first take started from a floating X2.** Before any take X2 sat near 0 V, and closing its switch kicked F by 0.5 V, which the follower's 10 uA sink could not pull back within the take, so the level stored was 0.3 V off. TAKE now runs through the settling slots, the follower carries 20 uA, and C_2 is 50 fF instead of 200 fF.
- **A half-size dummy on X2 left 187 uV of offset at DET** at tt, since M2's zeroing switch gives almost all its charge to X2. A full-size dummy leaves 24 uV, and a switch and dummy of twice the width left -95 uV.


## Calibration chain

- **The first whole chain chose code 0 at tt against the picker's code 4** (`benches/cal.py`, schematic view, -32 dBm), a loss of 3.18 dB. The detector ranked the codes right, but the logic opened the hold first in the second half of code 0's slot, while the comparator zeroes only while its TAKE is high, so its hold node sat 1.2 V under the trip point and every later code read "below". The logic now holds HOLD high through the two settling slots, and the chain chose code 3 at tt, a loss of 0.40 dB.
- **The chain ran to code 7 at ss_cold** at -35 and -29 dBm, a loss of 6.26 dB (`signoff sim signoff/notalo.toml cal --corner ss_cold`), while tt, ss_hot and both fast corners kept within 0.4 dB. The comparator's second stage tripped at about 0.37 V at ss_cold, below where the latch's low-threshold NMOS inputs turn on, so the latch never decided and kept "above". A low-threshold PMOS of the same size in that stage trips at 0.83 V there, and the chain then chose code 2 at ss_cold, 0.503 dB, with tt and the other corners unchanged. The rest is the detector's single-tone ranking against the picker's in-band minimum, and cal_function stays in the pending list.
- **The comparator's margin and the chain's losses left out the detector's noise.** The margin of 5.6 to 8.5 set the 0.5 dB step at -35 dBm against the comparator's offset and the kT/C of C_S alone, and the cal bench's transient carries no device noise. The rectifier's and the bleeds' noise on the two hold capacitors, estimated from `.noise` of the detector alone, is comparable with that step, and the two levels of a decision, 62.5 ns apart, are independent samples of it. The calibration therefore picks at random between codes whose levels lie within 0.5 dB, which fails cal_function at ff_hot at -35 dBm. There is no repair yet, and cal_function stays open.
- **The logic's input bridges first switched between two thresholds.** An input passing through the unknown level between them gave Icarus two rising edges for each clock edge, so at short steps the sweep counted every period twice and ended after 343.75 ns. They now switch at one threshold of 0.9 V.
