`include "constants.vams"
`include "disciplines.vams"

// g + jwc between two nodes
`define admittance(a, b, g, c) I(a, b) <+ g*V(a, b) + c*ddt(V(a, b));
// the same, switched between its on and off values by a control level from 0 to 1, the charge
// inside ddt() because a product of ddt() with a level makes OpenVAF add an equation that stalls transients
`define switched(a, b, level, g_on, c_on, g_off, c_off) I(a, b) <+ ((level)*g_on + (1 - (level))*g_off)*V(a, b) + ddt(((level)*c_on + (1 - (level))*c_off)*V(a, b));
// transconductance, its delay a negative capacitance, and its cubic term
`define transconductance(a, b, control, gm, cm, k3) I(a, b) <+ gm*V(control) + cm*ddt(V(control)) + k3*V(control)*V(control)*V(control);

module notalo_model(rfin, rfout, iref, gmode, trim0, trim1, trim2, vdd, vss);
    inout rfin, rfout, iref, gmode, trim0, trim1, trim2, vdd, vss;
    electrical rfin, rfout, iref, gmode, trim0, trim1, trim2, vdd, vss;
    electrical lga, gate, src, x1, casg, out1, g2, out2, fg, fs, mid;
    electrical b0, b1, b2, n1, n2, n3, n4;
    electrical supply;  // VDD as the signal sees it, at 0 V DC
    electrical lg_loss, ls_loss, l1_loss, l2_loss;
    electrical vgs1, vgs2, vsg3, vgsf;  // control voltages, each on a node of its own

    // INDUCTORS
    parameter real l_lg = 8.7e-9;
    parameter real r_lg = 13.3;
    parameter real l_ls = 0.67e-9;
    parameter real r_ls = 1.03;
    parameter real l_l1 = 2.5e-9;
    parameter real r_l1 = 3.83;
    parameter real l_l2 = 2.2e-9;
    parameter real r_l2 = 3.37;

    // INPUT NETWORK
    parameter real g_cin = 0, c_cin = 0,
        g_pad = 0, c_pad = 0,
        g_lga = 0, c_lga = 0,
        g_gs1 = 0, c_gs1 = 0,
        g_gate = 0, c_gate = 0,
        g_gate_out1 = 0, c_gate_out1 = 0,
        g_src = 0, c_src = 0;
    parameter real gm_m1 = 0, cm_m1 = 0, k3_m1 = 0;
    parameter real g_ds1 = 0, c_ds1 = 0,
        g_x1 = 0, c_x1 = 0;
    parameter real gm_m2 = 0, cm_m2 = 0;
    parameter real g_ds2 = 0, c_ds2 = 0,
        g_gs2 = 0, c_gs2 = 0,
        g_gd2 = 0, c_gd2 = 0,
        g_casg = 0, c_casg = 0;

    // STAGE 1 LOAD
    parameter real g_r1 = 0, c_r1 = 0,
        g_out1 = 0, c_out1 = 0,
        g_out1_vdd = 0, c_out1_vdd = 0;

    // GAIN STAGE
    parameter real g_cc2 = 0, c_cc2 = 0,
        g_g2 = 0, c_g2 = 0,
        g_gs3 = 0, c_gs3 = 0,
        g_gd3 = 0, c_gd3 = 0;
    parameter real gm_m3 = 0, cm_m3 = 0, k3_m3 = 0;
    parameter real g_ds3 = 0, c_ds3 = 0,
        g_t2 = 0, c_t2 = 0,
        g_out2 = 0, c_out2 = 0;

    // TRIM BANK
    parameter real g_cb0 = 0, c_cb0 = 0,
        g_cb1 = 0, c_cb1 = 0,
        g_cb2 = 0, c_cb2 = 0;
    parameter real g_sw0_on = 0, c_sw0_on = 0,
        g_sw0_off = 0, c_sw0_off = 0,
        g_sw1_on = 0, c_sw1_on = 0,
        g_sw1_off = 0, c_sw1_off = 0,
        g_sw2_on = 0, c_sw2_on = 0,
        g_sw2_off = 0, c_sw2_off = 0;
    parameter real g_b01 = 0, c_b01 = 0,
        g_b02 = 0, c_b02 = 0,
        g_b12 = 0, c_b12 = 0;

    // RANGE SHUNTS
    parameter real g_cr = 0, c_cr = 0,
        g_n1 = 0, c_n1 = 0,
        g_rr = 0, c_rr = 0,
        g_swr_on = 0, c_swr_on = 0,
        g_swr_off = 0, c_swr_off = 0;
    parameter real g_cs1 = 0, c_cs1 = 0,
        g_n3 = 0, c_n3 = 0,
        g_rs1 = 0, c_rs1 = 0,
        g_sws_on = 0, c_sws_on = 0,
        g_sws_off = 0, c_sws_off = 0;

    // FOLLOWER
    parameter real g_cf = 0, c_cf = 0,
        g_fg = 0, c_fg = 0,
        g_fg_vss = 0, c_fg_vss = 0;
    parameter real gm_mf = 0, cm_mf = 0, k3_mf = 0;
    parameter real g_gsf = 0, c_gsf = 0,
        g_dsf = 0, c_dsf = 0,
        g_fs = 0, c_fs = 0,
        g_cout = 0, c_cout = 0,
        g_rfout = 0, c_rfout = 0,
        g_fg_rfout = 0, c_fg_rfout = 0;

    // MID AND SUPPLY
    parameter real g_mid = 0, c_mid = 0,
        g_vm = 0, c_vm = 0,
        g_vdd = 0, c_vdd = 0;
    parameter real idd = 9e-3;  // supply current less IREF, at the operating point
    parameter real r_iref = 9.9e3;  // IREF pin to VSS at the operating point
    parameter real c_hold = 1e-6;  // carries VDD's signal to the supply node and blocks its DC
    parameter real r_hold = 1e3;
    parameter real v_edge = 0.05;  // control pins switch over about this much either side of VDD/2

    real gain_high, bit0, bit1, bit2;

    analog begin
        // CONTROL PINS
        gain_high = 0.5*(1 + tanh((V(gmode, vss) - 0.5*V(vdd, vss))/v_edge));
        bit0 = 0.5*(1 + tanh((V(trim0, vss) - 0.5*V(vdd, vss))/v_edge));
        bit1 = 0.5*(1 + tanh((V(trim1, vss) - 0.5*V(vdd, vss))/v_edge));
        bit2 = 0.5*(1 + tanh((V(trim2, vss) - 0.5*V(vdd, vss))/v_edge));

        // SUPPLY
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss)/r_iref;
        I(vdd, supply) <+ c_hold*ddt(V(vdd, supply));
        I(supply, vss) <+ V(supply, vss)/r_hold;

        // INDUCTORS
        V(lga, lg_loss) <+ l_lg*ddt(I(lga, lg_loss));
        I(lg_loss, gate) <+ V(lg_loss, gate)/r_lg;
        V(src, ls_loss) <+ l_ls*ddt(I(src, ls_loss));
        I(ls_loss, vss) <+ V(ls_loss, vss)/r_ls;
        V(out1, l1_loss) <+ l_l1*ddt(I(out1, l1_loss));
        I(l1_loss, mid) <+ V(l1_loss, mid)/r_l1;
        V(out2, l2_loss) <+ l_l2*ddt(I(out2, l2_loss));
        I(l2_loss, mid) <+ V(l2_loss, mid)/r_l2;

        // INPUT NETWORK
        `admittance(rfin, lga, g_cin, c_cin)
        `admittance(rfin, vss, g_pad, c_pad)
        `admittance(lga, vss, g_lga, c_lga)
        `admittance(gate, src, g_gs1, c_gs1)
        `admittance(gate, vss, g_gate, c_gate)
        `admittance(gate, out1, g_gate_out1, c_gate_out1)
        `admittance(src, vss, g_src, c_src)

        // M1 into the cascode node, M2 out of it
        V(vgs1) <+ V(gate, src);
        `transconductance(x1, src, vgs1, gm_m1, cm_m1, k3_m1)
        `admittance(x1, src, g_ds1, c_ds1)
        `admittance(x1, vss, g_x1, c_x1)
        V(vgs2) <+ V(casg, x1);
        `transconductance(out1, x1, vgs2, gm_m2, cm_m2, 0)
        `admittance(out1, x1, g_ds2, c_ds2)
        `admittance(casg, x1, g_gs2, c_gs2)
        `admittance(casg, out1, g_gd2, c_gd2)
        `admittance(casg, vss, g_casg, c_casg)

        // STAGE 1 LOAD
        `admittance(out1, mid, g_r1, c_r1)
        `admittance(out1, vss, g_out1, c_out1)
        `admittance(out1, supply, g_out1_vdd, c_out1_vdd)

        // GAIN STAGE
        `admittance(out1, g2, g_cc2, c_cc2)
        `admittance(g2, vss, g_g2, c_g2)
        `admittance(g2, supply, g_gs3, c_gs3)
        `admittance(g2, out2, g_gd3, c_gd3)
        V(vsg3) <+ V(supply, g2);
        `transconductance(supply, out2, vsg3, gm_m3, cm_m3, k3_m3)
        `admittance(out2, supply, g_ds3, c_ds3)
        `admittance(out2, mid, g_t2, c_t2)
        `admittance(out2, vss, g_out2, c_out2)

        // TRIM BANK
        `admittance(out2, b0, g_cb0, c_cb0)
        `switched(b0, vss, bit0, g_sw0_on, c_sw0_on, g_sw0_off, c_sw0_off)
        `admittance(out2, b1, g_cb1, c_cb1)
        `switched(b1, vss, bit1, g_sw1_on, c_sw1_on, g_sw1_off, c_sw1_off)
        `admittance(out2, b2, g_cb2, c_cb2)
        `switched(b2, vss, bit2, g_sw2_on, c_sw2_on, g_sw2_off, c_sw2_off)
        `admittance(b0, b1, g_b01, c_b01)
        `admittance(b0, b2, g_b02, c_b02)
        `admittance(b1, b2, g_b12, c_b12)

        // RANGE SHUNTS
        `admittance(out2, n1, g_cr, c_cr)
        `admittance(n1, vss, g_n1, c_n1)
        `admittance(n1, n2, g_rr, c_rr)
        `switched(n2, supply, 1 - gain_high, g_swr_on, c_swr_on, g_swr_off, c_swr_off)
        `admittance(out1, n3, g_cs1, c_cs1)
        `admittance(n3, vss, g_n3, c_n3)
        `admittance(n3, n4, g_rs1, c_rs1)
        `switched(n4, supply, 1 - gain_high, g_sws_on, c_sws_on, g_sws_off, c_sws_off)

        // FOLLOWER
        `admittance(out2, fg, g_cf, c_cf)
        `admittance(fg, supply, g_fg, c_fg)
        `admittance(fg, vss, g_fg_vss, c_fg_vss)
        V(vgsf) <+ V(fg, fs);
        `transconductance(supply, fs, vgsf, gm_mf, cm_mf, k3_mf)
        `admittance(fg, fs, g_gsf, c_gsf)
        `admittance(supply, fs, g_dsf, c_dsf)
        `admittance(fs, vss, g_fs, c_fs)
        `admittance(fs, rfout, g_cout, c_cout)
        `admittance(rfout, vss, g_rfout, c_rfout)
        `admittance(fg, rfout, g_fg_rfout, c_fg_rfout)

        // MID AND SUPPLY BYPASS
        `admittance(mid, vss, g_mid, c_mid)
        `admittance(mid, supply, g_vm, c_vm)
        `admittance(supply, vss, g_vdd, c_vdd)
    end
endmodule
