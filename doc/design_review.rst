Design review
=============

The Notalo architecture was reviewed before any design work, and a second reading of it and of the specification followed. The first circuit was then read against runs of its own benches (R10 to R15), and the changes that came out of that reading were reviewed once more, by a reviewer who had only the specification and the changed plan (R16 to R19). Each finding below holds a failing case, its severity, the fix that went into the design, and the test or run that covers it.

Figures in R1 to R9 come from the first circuit's ``signoff run signoff/notalo.toml`` on the schematic with estimated wire loads. Figures in R10 to R19 come from the present ``signoff run signoff/notalo.toml``, in which the rf, supply and tone benches simulate the extracted core and the iip3 and headroom benches the schematic, or from the run that the entry names.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V the pfet and nfet thresholds (0.92 V and 0.78 V) leave no room for overdrive when M3 is a diode from MID and CASG is tied to MID. MID settles near 0.6 V, M1 enters triode and the stack current collapses.
     - Blocks mid_node, s21_hg, nf_hg and function at ss_cold.
     - M3's gate is fed through R_FB from a tap at 0.75 of MID, and M3 is 700 um wide, so MID = (VDD - VSG3)/0.75. CASG sits halfway between MID and VDD. M2 is nfet_01v8_lvt.
     - The supply bench prints vmid_v, vds1_margin_v and m3_margin_v, and the mid_node row runs at 1.62 V at every corner (worst 0.747 V at ss_cold). The planted fault ``tests/faults/rfb_to_mid.patch`` ties R_FB back to MID and fails mid_node at 0.59 V.
   * - R2
     - NF was budgeted at 290 K with square-law gm. At 85 C every internal source is 1.23 times larger and the hot corners reach 4.5 to 5.1 dB.
     - Blocks nf_hg at ss_hot and ff_hot.
     - OUT1 is resonated so that R1 alone loads stage 1, R1 is 44 ohm for a stage gain of about 1.6, and M1 has 58 fingers so that the stack carries 4.9 mA at tt in spite of the mirror's output conductance. gm comes from the tables.
     - The nf_hg row at every corner: 4.34 dB at ss_hot and 4.09 dB at ff_hot.
   * - R3
     - IIP3 had 0.15 to 0.3 dB of margin at tt alone. The cold corners raise the stage 1 gain, ff lowers the gate capacitance, and ff with high passives reaches -8.7 dBm.
     - Blocks iip3_lg at ss_cold, ss_hot and ff_cold.
     - The step is set near 12 dB, the follower runs at 4.2 mA, and no credit is taken for cancellation between M1 and M3, whose third-order terms have the same sign at tt and ss_cold. The second-order current at the 20 MHz tone spacing flows into MID, whose impedance is about 23 ohm there, so it is the main term of stage 2's share.
     - The iip3_lg row at every corner (worst -7.84 dBm at ss_cold). The crossing of ff transistors with high passives is not run yet and stands in ``signoff/pending``.
   * - R4
     - omega_T Ls with Ls of 0.5 nH gives 29 ohm and the inductor losses 12 ohm, so the input real part is 41 ohm and the input Q rises.
     - Blocks iip3_lg through a higher input Q.
     - Ls is 0.67 nH and Lg 8.5 nH, with C_gs + C_EX of 0.50 pF.
     - The rf bench prints zin_re_ohm (53.1 ohm at tt, 45.7 to 62.7 ohm over the corners), and the s11 row runs at every corner (worst -12.9 dB).
   * - R5
     - res_high_po is about 17 % high at ss_hot while L2's loss does not track it, so the low-gain tank and gain rise and IIP3 falls.
     - Blocks iip3_lg at ss_hot.
     - The range shunt gives a 12 dB step at tt, which stays inside 8 to 14 dB at every corner.
     - The gain_step and iip3_lg rows at ss_hot: 12.9 dB and -5.45 dBm.
   * - R6
     - M3's signal current returned through C_DD and the bench's 1 nH bond wire, which show about 8.5 ohm at 2.44 GHz once damped, so the second stage lost about 1.9 dB.
     - Degrades S21 and NF by about 2 dB in both ranges.
     - C_VM (21.8 pF, MID to VDD) closes stage 2's loop on chip and C_MID (21.8 pF, MID to VSS) stage 1's. C_DD is 13 MOS segments of 1.6 pF, each behind 150 ohm. A .noise breakdown at ss_hot, code 0, gives the damping resistors less than 0.5 % of the output noise.
     - The harness carries the bond wire in every bench, and the rollett_k and s21_hg rows run at every corner.
   * - R7
     - When TRIM never reaches the bank, or alterparam runs without a reset, all eight codes give one curve and the tie rule returns code 0 with passing figures. A NaN code would win an argmax.
     - Can hide a missed row.
     - The picker refuses a sweep unless all eight curves are finite and the high-gain peak falls at every code step by 0.5 to 2 times the designed step of the LNA's peak (34 MHz at tt). Each code is simulated after alterparam and reset.
     - ``tests/test_trim.py``: eight identical curves and one NaN code, both refused, and a peak step outside the window.
   * - R8
     - The bank left 3 LSB above nominal while the ff corner needs about 140 fF, so the picker pinned at code 7 with f0 33 MHz high.
     - Minor. Moves the chosen code and the later calibration.
     - An LSB of 50.6 fF as seen by the tank (48 MHz a code for the tank alone), with codes 3 and 4 straddling 2.45 GHz for the tank at tt.
     - The rf bench prints trim_code at every corner (tt 2, ss_cold 0, ss_hot 0, ff_cold 5, ff_hot 4), and ``make trim CORNER=ff`` chooses code 5. The input match and OUT1 pull the LNA's peak back, so the slow corners pick the lowest code and the bank is short on that side. S21 in the band still meets its row there.
   * - R9
     - Once the core is drawn and the estimated wire capacitance leaves the schematic, the iip3 bench, which stays on the schematic, would pick its code and measure IIP3 with no wire load at OUT1, G2, OUT2 or the follower.
     - Could release an IIP3 figure measured on neither the drawn nor the required circuit.
     - The wire estimates are a cell of their own, ``notalo_wires`` (20 fF on GATE, SRC, OUT1, G2, OUT2, FG and RFOUT), placed by the top level ``notalo`` on ports of the core and never inside the core's LVS schematic. G2 and FG are core ports for that reason.
     - Superseded by R13: only the iip3 bench, which stays on the schematic, simulates ``notalo_wires``, now with values from the extracted core.
   * - R10
     - NF at ss_hot was 4.34 dB, 0.16 dB inside the limit before extraction. A ``.noise`` breakdown gave the source 42 % of the output noise and M1, M3, R1 and Lg's loss 11 to 15 % each, because stage 1's gain of 1.6 left R1 and stage 2 as large as M1.
     - Blocks nf_hg at ss_hot once the core is drawn.
     - R1 rose from 44 to 70 ohm, and the range switch takes that gain back at OUT1 in low gain (R11). Extraction then added about 55 fF at GATE and cost 0.45 dB at ss_hot, so C_EX fell from 0.35 to 0.27 pF with Lg at 8.7 nH. The attempts are in the design failure notes.
     - nf_hg at every corner on the extracted core: worst 3.70 dB at ss_hot. ``make crossings EXTRACTED=1``: worst 3.85 dB (ss, low passives, 85 C, 1.62 V).
   * - R11
     - Low-gain IIP3 at ss_cold was -7.84 dBm, 0.16 dB inside the limit. M3, near weak inversion when cold, made most of the third-order product, and more gain ahead of it for NF would have made it worse.
     - Blocks iip3_lg at ss_cold, and any NF repair through stage 1's gain.
     - The range switch now also shunts OUT1 in low gain (C_R1, two 129 ohm segments and MR1 of 100 um), so M3's gate swing falls in low gain alone. The OUT2 shunt keeps most of the step, because a high low-gain S21 loads M3's drain and the follower. M3's gate tap became a constant 0.25 V below MID (R_SH with 25 uA from the reference), which keeps M3 in saturation at ff, 1.98 V. Reviewed as a change of architecture (R16 to R19).
     - iip3_lg at every corner on the schematic with the extracted wire loads: worst -6.82 dBm at ss_cold. ``make crossings EXTRACTED=1``: worst -6.57 dBm (ff, high passives, 85 C, 1.98 V).
   * - R12
     - Code 4 peaked at 2.369 GHz at tt and both ss corners picked code 0. M3's output resistance loaded the second tank to a Q of about 2.5, so one code moved the in-band S21 by under 0.5 dB.
     - Degrades s21_hg at the slow corners, and leaves no trim range there.
     - L2 fell from 3.3 to 2.2 nH, so M3 loads the tank less. The bank's unit is an 8.6 um MIM over a 72 um switch, which moves the LNA's peak 38 to 86 MHz a code over the corners on the extracted core, and C_T was set on the extracted core for code 4 at 2.45 GHz. The picker's designed step is 60 MHz.
     - The rf bench prints the in-band minimum at code 4 (``s21_untrimmed_min_db``) beside the trimmed one. Extracted: tt code 4 (19.07 dB), ss_cold code 3 (19.91 to 20.90 dB), ss_hot code 2 (17.58 to 18.76 dB), ff_cold code 6 (17.51 to 17.89 dB), ff_hot code 6 (15.89 to 16.24 dB). The crossings pick codes 2 to 6.
   * - R13
     - ``notalo_wires`` was placed by the top cell for every bench, so an extracted core would carry its wiring twice.
     - Could hide a missed row behind double-counted or missing wiring.
     - ``notalo`` is the core and its four inductors alone. The iip3 bench adds ``notalo_wires`` on the core's ports, with values summed from the extracted core (GATE, SRC, OUT1, G2, OUT2, FG, RFOUT), so that the schematic's trim sweep at tt lies within 20 MHz of the extracted one.
     - The run folders of rf, supply and tone hold the extracted core and no ``notalo_wires``, and only the iip3 netlists hold it. ``tests/test_lna.py`` checks that each wire-load net exists in the top cell.
   * - R14
     - MB was one 2.5 um finger. Over 10 mismatch seeds at tt the supply current spread 7.9 to 10.3 mA (sigma 8.8 %), and three sigma reached 11.7 mA.
     - Degrades supply_current towards its limit over mismatch.
     - MB is four fingers at 400 uA, in two halves placed inside M1's array and MT's, fed from IREF by a current gain stage (MA and MA2 at L 1 um, MP1 and MP2 at L 0.5 um). MT went to 41 fingers, so the total stays at 9.18 mA at tt.
     - The project's rows supply_current_mismatch and mid_node_mismatch (10 samples at tt, extracted core): 8.32 to 9.54 mA, and MID at 1.62 V 0.970 to 0.982 V.
   * - R15
     - The supply deck read ``@m.xdut...[vds]`` probes, which an extracted netlist does not have, because extraction renumbers devices.
     - Could stop the supply bench on the extracted core.
     - The supply deck reads only ``i(vsupply)`` and ``v(xdut.mid)``. The saturation margins of M1, M2, M3 and MT moved to the schematic-only headroom bench.
     - supply on the extracted core at every corner, and the project's rows m1_saturation to mt_saturation (at least 0.1 V): worst 0.23 V (M1, ss_cold) and 0.27 V (M3, ff_hot).
   * - R16
     - The MID tap's shift is I_SH times R_SH, and R_SH moves with the resistor corner while I_SH does not. At ss with low passives MID came within 30 mV of 0.7 V by the reviewer's estimate, and a narrow MSH at low VDS gave 10.5 uA instead of 12.5 uA.
     - Degrades mid_node at a crossing.
     - MSH is one of MA's own fingers (25 uA) and R_SH was sized so that the shift balances MID at ss with low passives against M3's headroom at ff with high passives.
     - ``make crossings EXTRACTED=1``: MID 0.767 V at ss, low passives, -40 C, 1.62 V, and M3 0.20 V above VSDsat at ff, high passives, 85 C, 1.98 V.
   * - R17
     - The bank's 48 um switch was 22 ohm at ss_hot, so an on unit's branch Q was 16.9 against the plan's 20.
     - Minor, about 0.3 dB of S21 and NF at ss_hot.
     - The unit switch is 72 um (about 15 ohm at ss_hot).
     - nf_hg and s21_hg at ss_hot on the extracted core.
   * - R18
     - The reference gain stage's output moves with process: MB carries 359 uA at ss_cold and 408 uA at ff_hot, because MA2 and MP2 sit at other VDS than MA and MP1.
     - Minor, the stack loses about 10 % at ss_cold.
     - None. The corner runs carry the lower current at ss_cold, and every row there holds with its margin (iip3_lg -6.82 dBm, nf_hg 2.50 dB).
     - iip3_lg and nf_hg at ss_cold.
   * - R19
     - The reviewer read MR's drain as floating in high gain, with its junction at 0 V and 90 to 110 fF off.
     - None found in the netlist.
     - None needed. XRBL (100 kohm from OUT2 to N1) holds N1, and through R_R MR's drain, at OUT2's DC level. The changed plan had not named it.
     - The extracted core's LVS match holds XRBL, and the rf bench's k_min and gain_step at every corner.
   * - R20
     - The core was drawn with 0.5 um met2 tracks of up to 180 um and extracted with capacitance alone. On its RC extraction S21 at 2.44 GHz is -18.9 dB at tt and the trim search refuses.
     - Blocks every row on the drawn core once its wiring is counted.
     - The core is redrawn as an RF floorplan by signal flow (M2 over M1 as one array, both-end gate rails, wide buses, guard rings). That drawing passes Magic's DRC and LVS and gives 15.2 dB at 2.42 GHz at code 4 on its RC extraction at tt. It is not yet tuned, so it is kept in the project's history and the sign-off stays on the capacitance-only extraction of the first drawing.
     - signoff/pending row rc_signoff. ``python -m notalo.wiring`` prints the wiring figures of any RC extraction.
   * - R21
     - Magic adds metal3-to-metal4 overlap capacitance on top of every MIM, about 4.5 % of each.
     - Biases every MIM on the extracted core.
     - The extraction is kept. ``make crossings EXTRACTED=1`` adds rf and supply runs at tt, ss_hot and ff_cold with every MIM 4.5 % lighter.
     - signoff/pending row mim_overlap (a 'tool:' row). The crossing has not yet been run on an RC extraction.
   * - R22
     - ``make sim`` ran the schematic without its wire loads and printed no point inside the band.
     - Misleads the first run.
     - ``make sim`` runs the schematic with ``notalo_wires`` by default and the extracted core with ``EXTRACTED=1``, and prints the band at 10 MHz steps.
     - tests/test_sim.py. ``make sim CORNER=tt`` gave 18.1 to 18.3 dB in band and NF 2.89 dB at 2.44 GHz, within 1 dB of the rf bench.
   * - R23
     - The S-parameter tests passed with S21 and S12 swapped, because the known RLC network is reciprocal.
     - A test that cannot catch a swapped S21.
     - A transconductance two-port with input, output and feedback resistors is a known answer in which S21 and S12 differ by about 30 dB. The noise figure is checked against its closed form on the same network.
     - tests/test_sparams.py and tests/test_noise.py. Both fail with S21 and S12 swapped in notalo/sparams.py, and the noise test fails with S12 used for the gain.
   * - R27
     - At 16 dB of S21 a -40 dBm tone gives about 1.7 mV out of a square-law rectifier, so 0.5 dB is 0.2 mV and the comparator would need about 70 uV of error at three sigma.
     - Blocks the calibration at the weakest tone.
     - The tone is -32 dBm +-3 dB and the budget is set at -35 dBm. The detector is a low-threshold source follower behind a 44 fF MIM, with a replica for DREF, and gives 685 uV for 0.5 dB at -35 dBm at tt. The comparator amplifies DET - DREF about four times, holds the best level on the preamplifier's input capacitor by zeroing the preamplifier and a second stage at each take, and decides in a StrongARM latch on VDDD. The zeroing happens at each take and in the settling slots, not in every slot, because a hold switched onto the preamplifier's input lost its level to charge sharing. Its input-referred error, offset over a sweep plus three sigma of kT/C, is 83 to 125 uV over 10 mismatch seeds, 5.6 to 8.5 times under the 0.5 dB step (the comparator alone; the detector's noise, not counted, is comparable with the step at -35 dBm), at 40 to 43 uA.
     - The detector and compare benches at tt (schematic, RFOUT driven directly at the level an 18 dB S21 gives) and the rows detector_load, detector_settle, detector_off, compare_margin, compare_offset and compare_current. The calibration's loss against the picker at -35 and -29 dBm (cal_function) waits for the cal bench.
   * - R28
     - A whole transistor-level sweep on the extracted core does not fit in CI: the 40 ns tone took 203 s on the capacitance-only extraction and more than ten minutes on the RC extraction, so 700 ns would take hours.
     - Blocks CI time.
     - The cal bench runs the chain with the LNA in its schematic view, with the wire loads regenerated from the RC extraction, at 32 steps a tone period and saving only the nets its figures need.
     - The cal bench took 92 to 115 s a run at tt under `signoff sim`, and its eleven runs (five corners, two more tone levels at each) ran side by side in about four minutes.
   * - R29
     - RST_N's rise enables the detector, forces high gain and applies code 0, and code 0 was stored one or two periods later, while DET still moved by tens of millivolts.
     - A wrong code from a start that has not settled.
     - The release of RST_N passes two synchronising registers. Two slots with code 0 and the preamplifier in auto-zero then let the detector and the comparator settle, and the comparator's first decision comes at the end of code 0's first period, five periods after the detector turns on. Code 0 is taken whatever the hold holds. RST_N is the system's power-on reset, held low until the supplies and the LNA have settled.
     - The cal_logic bench (``rtl/tb/notalo_cal_tb.sv``) starts every sweep from reset with the detector off and the hold stale and high, and fails on a hold before the two settling slots end, a hold during the auto-zero, or a code change while the hold is open. Its reset test fails on any unknown output from reset on.
   * - R30
     - With no tone every code looks alike, so the strict comparison kept code 0 (or walked to 7 with a negative offset), and CAL_DONE rose with that code for the microcontroller to store.
     - A silent wrong code without a tone.
     - An eleventh slot compares the best level with a threshold set at -45 dBm. Below it, CAL_FAIL rises and the TRIM pins keep the bank.
     - The cal_logic bench at every corner, with no tone and with -50 dBm, and with the comparator's error of either sign: CAL_FAIL high and the TRIM pins' code on the bank, before and after the pins change.
   * - R31
     - The 75th to 78th harmonics of the 32 MHz CAL_CLK fall in the band, and the 77th beats with a 2.45 GHz tone at 14 MHz, whose phase moves from slot to slot.
     - A code-dependent error from clock harmonics.
     - The tone is 2.448 GHz, 76.5 times 32 MHz, so each 16 MHz beat divides the 62.5 ns slot and adds the same error at every decision. The logic's clock stops after CAL_DONE.
     - The cal bench drives the tone at 2.448 GHz with the logic's clock running, and the logic bench checks that the gated clock stops after the end. No run has yet set the tone off 2.448 GHz to show the error it avoids.
   * - R32
     - The RF floorplan's RC extraction missed NF at ss_hot: 4.75 dB at code 2, with S11 -9.6 dB. Its VDD loop from M3 to C_VM (2.27 ohm), its VSS returns (3.59 ohm to C_MID), M1's gate fed from one tie (4.04 ohm), the two cascode arrays and rings tied at one point cost about 2 dB of gain and 0.4 dB of NF at tt.
     - Blocks nf_hg at ss_hot on the RC extraction.
     - C_VM's top plates on one met5 sheet with M3's sources, one met5 VSS plane from the pin over the bank to C_MID, gate straps fed from both ties, rings strapped along their length, then the input match and the tanks retuned on the RC extraction: Lg 7.0 nH, Ls 0.45 nH, R1 75 ohm, 9.4 um bank units and C_T 0.13 pF. M1 and M2 are still two arrays (see R33). The noise contributions before and after are in the failure notes. The drawing was then made DRC clean (Magic's rules checked flat, and sign-off's deck), which also fed each of M3's fingers from both ends.
     - nf_hg and s11 at every corner on the RC extraction (see the README's results), and ``python -m notalo.contributions``.
   * - R33
     - The wiring budgets counted the kit's contacts: SRC's 1.47 ohm to M1 is mostly its 177 source licons, and the cascode node's 2.58 ohm is all contacts.
     - A budget the contacts cannot meet as drawn.
     - ``make layout`` prints each path's contacts' part and count beside its total, read from Magic's unreduced network. The budgets stand, and each miss is listed with both parts.
     - The wiring table of ``make layout`` and its tests (a ladder with a known contact part, garbled netlists). The misses stand in signoff/pending row wiring_budgets.
   * - R34
     - On the RC extraction the rf bench reloaded the netlist for each of its eight codes and solved with the default solver, about 9 minutes at tt, and the 40 ns tone took 22 minutes.
     - Blocks CI time.
     - Every run on the RC extraction reads its netlist once, uses KLU and moves between codes, ranges and drives by ``alter`` on the harness's sources. ``.noise`` runs without KLU. The whole circuit's operating points take ten fixed source steps, 2 to 3 s at tt against 9 to 13 s by gmin stepping, and the model's block runs, which hold every port net, take Newton's method directly. The bank's weights come from a bench of their own, so the planted bank fault reruns it and not the model. The long transients run in the schematic view, and core_function's tone is 8 periods at a 4 ps step after 5 ns of settling, in high gain alone.
     - The README's table of bench times from the fresh-clone CI run at 18bf11d, 20 min 30 s in all with the model bench the longest pole (497 s). The fast rf bench agreed with the old one within 0.001 dB at tt.
   * - R35
     - The schematic view's rows (iip3, supply, MID, the function tone) would be judged on stale wire loads after a layout change.
     - Rows judged on stale or unchecked wire loads.
     - ``make layout`` regenerates ``notalo_wires`` from the RC extraction, with the VDD, VSS and MID loops through a split core, and the tests fail when the committed cell differs. The views bench compares both views at every corner. Its first runs found the schematic view 1.4 to 2.1 dB low with peaks 45 MHz high, and six causes were mended (the failure notes list them): the leaf blocks now write each transistor as its drawn fingers, the range shunts' nodes and wires are placed, the tank capacitors sit where they are drawn along OUT1 and OUT2, and the bias and follower have ground returns of their own. High-gain S21 still lies 0.7 to 1.0 dB above the extraction and stands in signoff/pending.
     - tests/test_wires.py and the views rows.
   * - R36
     - The two views could pick different codes and still agree after trim, since one bank step is about 40 to 60 MHz.
     - The calibration, the model and the datasheet would inherit the offset.
     - The views bench compares each code's peak frequency and the chosen code, not only S21 after trim.
     - The views rows views_peak and views_code.
   * - R37
     - The model would be fitted and judged in the schematic view.
     - The model could pass while off the drawn core.
     - The model bench fits and compares on the RC extraction in all sixteen states, in two runs with ``alter`` between states. The bank rows read the susceptance that each bit adds at OUT2 in block runs of the RC extraction, made by a bank bench of their own, because the bank's fitted capacitances scatter on the RC extraction, where each bank node is many nodes a few ohms apart.
     - model_s21, trim_bank_bit1 and trim_bank_bit2 on the RC extraction, and the planted fault ``tests/faults/bank_bit2_unit_on_bit1.patch``.
