Design review
=============

The Notalo architecture was reviewed before any design work, and a second reading of it and of the specification followed. Each finding below holds a failing case of that architecture, its severity, the fix that went into the design, and the test or run that covers it. Figures come from ``signoff run signoff/notalo.toml`` on the schematic with estimated wire loads, unless the entry says otherwise.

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
     - Every bench, iip3 included, simulates ``notalo_wires``. Its values are to be updated from the extracted core, which is not drawn yet.
