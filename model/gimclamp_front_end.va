// Behavioural model of the gimclamp protected LNA front end, fitted from block runs.

`include "constants.vams"
`include "disciplines.vams"

module gimclamp_front_end_va(RFIN, RFOUT, IREF, VDD, VSS, VSSRF);
    inout RFIN, RFOUT, IREF, VDD, VSS, VSSRF;
    electrical RFIN, RFOUT, IREF, VDD, VSS, VSSRF;
    electrical pad, drain_p, junction_p, source_p, drain_n, junction_n, vss_clamp;
    electrical g0, lg_loss, gate, source, ls_loss;
    electrical drain, ld_loss, cascode, coupled, damp, rail;
    electrical sub_g0, sub_gate, sub_source, sub_vssrf, sub_vdd, sub_drain;

    branch (g0, lg_loss) lg_branch;
    branch (source, ls_loss) ls_branch;
    branch (VDD, ld_loss) ld_branch;

    // PAD WIRING
    // Zap path resistances at the corner, with the kit's corner and temperature factors.
    parameter real r_pad = 0.25;
    parameter real r_contact_p = 0.273;       // clamp_p drain path
    parameter real r_source_p = 0.123;        // clamp_p source path to VDD
    parameter real r_contact_n = 0.358;       // clamp_n drain path
    parameter real r_vss_clamp = 0.141;       // clamp_n source path to VSS
    parameter real c_pad = 10f;

    // PAD CLAMPS, SMALL SIGNAL
    parameter real c_clamp_p = 100f;          // pad to VDD
    parameter real g_clamp_p = 0.0;
    parameter real c_clamp_n = 120f;          // pad to VSS
    parameter real g_clamp_n = 0.0;

    // PAD CLAMPS, FORWARD I-V
    parameter real is_p = 1e-12;
    parameter real n_p = 1.0;
    parameter real rs_p = 0.5;
    parameter real beta_p = 0.1;
    parameter real vth_p = 0.5;
    parameter real is_n = 1e-12;
    parameter real n_n = 1.0;
    parameter real rs_n = 0.5;
    parameter real beta_n = 0.1;
    parameter real vth_n = 0.5;
    parameter real s_channel = 0.05;          // knee width of the channel onset

    // INPUT MATCH
    parameter real cin = 5.5p;
    parameter real lg = 8.2n;
    parameter real r_lg = 8.38;
    parameter real cp_lg = 40f;
    parameter real csub_lg = 40f;             // to the substrate, half at each end behind 10 ps of substrate
    parameter real c_gate = 10f;              // gate wiring and Rb's end to VSS
    parameter real c_gate_clamp = 5f;         // n gate clamp to VSSRF
    parameter real c_gate_vdd = 5f;           // gate clamp to VDD
    parameter real g_gate = 0.0;
    parameter real cgs_mim = 300f;
    parameter real ls = 0.6n;
    parameter real r_ls = 0.92;
    parameter real cp_ls = 10f;
    parameter real csub_ls = 6f;
    parameter real rb = 20k;

    // CORE, SMALL SIGNAL
    // Admittance matrix of lna_core at its bias, terminal currents into the core against the
    // voltages of gate, source, drain and cascode: a conductance and a capacitance for each term.
    parameter real ygg_g = 0.0;  parameter real ygg_c = 0.0;
    parameter real ygs_g = 0.0;  parameter real ygs_c = 0.0;
    parameter real ygd_g = 0.0;  parameter real ygd_c = 0.0;
    parameter real ygc_g = 0.0;  parameter real ygc_c = 0.0;
    parameter real ysg_g = 0.0;  parameter real ysg_c = 0.0;
    parameter real yss_g = 0.0;  parameter real yss_c = 0.0;
    parameter real ysd_g = 0.0;  parameter real ysd_c = 0.0;
    parameter real ysc_g = 0.0;  parameter real ysc_c = 0.0;
    parameter real ydg_g = 0.0;  parameter real ydg_c = 0.0;
    parameter real yds_g = 0.0;  parameter real yds_c = 0.0;
    parameter real ydd_g = 0.0;  parameter real ydd_c = 0.0;
    parameter real ydc_g = 0.0;  parameter real ydc_c = 0.0;
    parameter real ycg_g = 0.0;  parameter real ycg_c = 0.0;
    parameter real ycs_g = 0.0;  parameter real ycs_c = 0.0;
    parameter real ycd_g = 0.0;  parameter real ycd_c = 0.0;
    parameter real ycc_g = 0.0;  parameter real ycc_c = 0.0;

    // CORE, CHANNEL
    parameter real gm = 37m;                  // DC transconductance at the bias
    parameter real v_limit = 0.3;             // soft limits on the nonlinear terms' voltages
    parameter real vds_limit = 0.5;

    // CORE, NONLINEAR TERMS
    // Coefficients of v^a u^b, with v the gate-source and u the drain-source voltage from the
    // bias: the channel current (i) to fourth order, the drain charge (qd) and the gate charge
    // (qg) to third order.
    parameter real i20 = 0.0;  parameter real i30 = 0.0;  parameter real i40 = 0.0;  parameter real i11 = 0.0;
    parameter real i21 = 0.0;  parameter real i12 = 0.0;  parameter real i31 = 0.0;  parameter real i22 = 0.0;
    parameter real i13 = 0.0;  parameter real i02 = 0.0;  parameter real i03 = 0.0;  parameter real i04 = 0.0;
    parameter real qd20 = 0.0;  parameter real qd30 = 0.0;  parameter real qd11 = 0.0;  parameter real qd21 = 0.0;
    parameter real qd12 = 0.0;  parameter real qd02 = 0.0;  parameter real qd03 = 0.0;
    parameter real qg20 = 0.0;  parameter real qg30 = 0.0;  parameter real qg11 = 0.0;  parameter real qg21 = 0.0;
    parameter real qg12 = 0.0;  parameter real qg02 = 0.0;  parameter real qg03 = 0.0;
    parameter real gamma = 1.0;
    parameter real v_drain_op = 1.17;         // drain and cascode gate at the core's bias
    parameter real v_cascode_op = 1.2;
    parameter real idd = 4.4m;                // bias current of the core

    // OUTPUT TANK
    parameter real ld = 4n;
    parameter real r_ld = 6.13;
    parameter real cp_ld = 30f;
    parameter real csub_ld = 30f;
    parameter real ctank = 850f;
    parameter real rq = 760;
    parameter real c_rq = 2.5f;               // rppd body to substrate at the drain end
    parameter real c_drain = 10f;
    parameter real cc = 600f;
    parameter real rout = 50;
    parameter real c_out = 15f;

    // CASCODE GATE AND SUPPLY
    parameter real rcas = 5k;
    parameter real ccas = 2.4p;
    parameter real i_cascode_clamp = 0.0;     // bias clamp on the cascode gate, at v_cascode_op
    parameter real g_cascode_clamp = 0.0;
    parameter real c_cascode = 20f;
    parameter real c_decap = 2.4p;
    parameter real c_damp = 38p;
    parameter real r_damp = 2.5;
    parameter real r_ground = 50;             // damping from VSSRF to VSS
    parameter real c_vssrf_clamp = 1p;        // VSSRF clamp, VSSRF to VSS
    parameter real r_iref = 6.6k;
    parameter real r_rail = 1.0;              // rail clamp's admittance as a series RC
    parameter real c_rail = 0.0;

    real vds, kt4, v_g, v_s, v_d, v_c, v_d_ac, v_c_ac, vgs, u, v_ch_p, v_ch_n;

    analog function real core_terms;
        input v, u, c20, c30, c40, c11, c21, c12, c31, c22, c13, c02, c03, c04;
        real v, u, c20, c30, c40, c11, c21, c12, c31, c22, c13, c02, c03, c04;
        begin
            core_terms = v*v*(c20 + v*(c30 + v*c40)) + u*u*(c02 + u*(c03 + u*c04))
                         + v*u*(c11 + v*c21 + u*c12 + v*v*c31 + v*u*c22 + u*u*c13);
        end
    endfunction

    analog function real softplus;
        input x, s;
        real x, s;
        begin
            if (x > 0.0)
                softplus = x + s*ln(1.0 + exp(-x/s));
            else
                softplus = s*ln(1.0 + exp(x/s));
        end
    endfunction

    analog begin
        kt4 = 4.0*`P_K*$temperature;

        // PAD WIRING
        I(RFIN, pad) <+ V(RFIN, pad)/r_pad + white_noise(kt4/r_pad, "r_pad");
        I(pad, VSS) <+ c_pad*ddt(V(pad, VSS));

        // PAD CLAMPS
        // The pad idles at 0 V, so the loss of clamp_p acts on the pad voltage alone and
        // draws no current from VDD at the operating point.
        I(pad, VDD) <+ g_clamp_p*V(pad, VSS) + c_clamp_p*ddt(V(pad, VDD));
        I(pad, VSS) <+ g_clamp_n*V(pad, VSS) + c_clamp_n*ddt(V(pad, VSS));

        I(pad, drain_p) <+ V(pad, drain_p)/r_contact_p;
        I(drain_p, junction_p) <+ V(drain_p, junction_p)/rs_p;
        I(junction_p, source_p) <+ is_p*(limexp(V(junction_p, source_p)/(n_p*$vt)) - 1.0) + 1e-12*V(junction_p, source_p);
        v_ch_p = softplus(V(drain_p, source_p) - vth_p, s_channel);
        I(drain_p, source_p) <+ beta_p*v_ch_p*v_ch_p;
        I(source_p, VDD) <+ V(source_p, VDD)/r_source_p;

        I(pad, drain_n) <+ V(pad, drain_n)/r_contact_n;
        I(vss_clamp, VSS) <+ V(vss_clamp, VSS)/r_vss_clamp;
        I(vss_clamp, junction_n) <+ V(vss_clamp, junction_n)/rs_n;
        I(junction_n, drain_n) <+ is_n*(limexp(V(junction_n, drain_n)/(n_n*$vt)) - 1.0) + 1e-12*V(junction_n, drain_n);
        v_ch_n = softplus(V(vss_clamp, drain_n) - vth_n, s_channel);
        I(vss_clamp, drain_n) <+ beta_n*v_ch_n*v_ch_n;

        // INPUT MATCH
        I(pad, g0) <+ cin*ddt(V(pad, g0));
        V(lg_branch) <+ lg*ddt(I(lg_branch));
        I(lg_loss, gate) <+ V(lg_loss, gate)/r_lg + white_noise(kt4/r_lg, "r_lg");
        I(g0, gate) <+ cp_lg*ddt(V(g0, gate));
        I(g0, sub_g0) <+ 0.5*csub_lg*ddt(V(g0, sub_g0));
        I(sub_g0, VSS) <+ V(sub_g0, VSS)*0.5*csub_lg/10p + white_noise(kt4*0.5*csub_lg/10p, "sub_g0");
        I(gate, sub_gate) <+ 0.5*csub_lg*ddt(V(gate, sub_gate));
        I(sub_gate, VSS) <+ V(sub_gate, VSS)*0.5*csub_lg/10p + white_noise(kt4*0.5*csub_lg/10p, "sub_gate");
        I(gate, VSS) <+ c_gate*ddt(V(gate, VSS));
        I(gate, VSSRF) <+ g_gate*V(gate, VSSRF) + c_gate_clamp*ddt(V(gate, VSSRF));
        I(gate, VDD) <+ c_gate_vdd*ddt(V(gate, VDD));
        I(gate, source) <+ cgs_mim*ddt(V(gate, source));
        V(ls_branch) <+ ls*ddt(I(ls_branch));
        I(ls_loss, VSSRF) <+ V(ls_loss, VSSRF)/r_ls + white_noise(kt4/r_ls, "r_ls");
        I(source, VSSRF) <+ cp_ls*ddt(V(source, VSSRF));
        I(source, sub_source) <+ 0.5*csub_ls*ddt(V(source, sub_source));
        I(sub_source, VSS) <+ V(sub_source, VSS)*0.5*csub_ls/10p + white_noise(kt4*0.5*csub_ls/10p, "sub_source");
        I(VSSRF, sub_vssrf) <+ 0.5*csub_ls*ddt(V(VSSRF, sub_vssrf));
        I(sub_vssrf, VSS) <+ V(sub_vssrf, VSS)*0.5*csub_ls/10p + white_noise(kt4*0.5*csub_ls/10p, "sub_vssrf");
        I(gate, VSS) <+ V(gate, VSS)/rb + white_noise(kt4/rb, "rb");

        // CORE, SMALL SIGNAL
        // Drain and cascode idle near VDD. Their conductance terms act on the voltage from
        // the operating point of the block run, so they pass only microamperes at the front
        // end's own operating point.
        v_g = V(gate, VSSRF);
        v_s = V(source, VSSRF);
        v_d = V(drain, VSSRF);
        v_c = V(cascode, VSSRF);
        v_d_ac = V(drain, VSSRF) - v_drain_op;
        v_c_ac = V(cascode, VSSRF) - v_cascode_op;
        I(gate, VSSRF) <+ ygg_g*v_g + ygs_g*v_s + ygd_g*v_d_ac + ygc_g*v_c_ac
                      + ddt(ygg_c*v_g + ygs_c*v_s + ygd_c*v_d + ygc_c*v_c);
        I(source, VSSRF) <+ ysg_g*v_g + yss_g*v_s + ysd_g*v_d_ac + ysc_g*v_c_ac
                        + ddt(ysg_c*v_g + yss_c*v_s + ysd_c*v_d + ysc_c*v_c);
        I(drain, VSSRF) <+ ydg_g*v_g + yds_g*v_s + ydd_g*v_d_ac + ydc_g*v_c_ac
                       + ddt(ydg_c*v_g + yds_c*v_s + ydd_c*v_d + ydc_c*v_c);
        I(cascode, VSSRF) <+ ycg_g*v_g + ycs_g*v_s + ycd_g*v_d_ac + ycc_g*v_c_ac
                         + ddt(ycg_c*v_g + ycs_c*v_s + ycd_c*v_d + ycc_c*v_c);

        // CORE, NONLINEAR TERMS
        // The linear part of the core is its admittance matrix. The rest of the channel current
        // and of the drain and gate charges flows from drain and gate to the source, and so
        // through Ls, which feeds the second-order products back into the gate-source voltage
        // as in the transistors. Both voltages are softly limited, so a zap does not drive the
        // terms to amperes. A limit changes only the fourth and higher orders.
        vgs = V(gate, source);
        u = v_limit*tanh(vgs/v_limit);
        vds = vds_limit*tanh((V(drain, source) - v_drain_op)/vds_limit);
        I(drain, source) <+ core_terms(u, vds, i20, i30, i40, i11, i21, i12, i31, i22, i13, i02, i03, i04)
                            + white_noise(kt4*gamma*gm, "channel");
        I(drain, source) <+ ddt(core_terms(u, vds, qd20, qd30, 0.0, qd11, qd21, qd12, 0.0, 0.0, 0.0, qd02, qd03, 0.0));
        I(gate, source) <+ ddt(core_terms(u, vds, qg20, qg30, 0.0, qg11, qg21, qg12, 0.0, 0.0, 0.0, qg02, qg03, 0.0));
        I(VDD, VSS) <+ idd;

        // OUTPUT TANK
        V(ld_branch) <+ ld*ddt(I(ld_branch));
        I(ld_loss, drain) <+ V(ld_loss, drain)/r_ld + white_noise(kt4/r_ld, "r_ld");
        I(VDD, drain) <+ cp_ld*ddt(V(VDD, drain)) + ctank*ddt(V(VDD, drain));
        I(VDD, sub_vdd) <+ 0.5*csub_ld*ddt(V(VDD, sub_vdd));
        I(sub_vdd, VSS) <+ V(sub_vdd, VSS)*0.5*csub_ld/10p + white_noise(kt4*0.5*csub_ld/10p, "sub_vdd");
        I(drain, sub_drain) <+ 0.5*csub_ld*ddt(V(drain, sub_drain));
        I(sub_drain, VSS) <+ V(sub_drain, VSS)*0.5*csub_ld/10p + white_noise(kt4*0.5*csub_ld/10p, "sub_drain");
        I(drain, VDD) <+ V(drain, VDD)/rq + white_noise(kt4/rq, "rq");
        I(drain, VSS) <+ (c_drain + c_rq)*ddt(V(drain, VSS));
        I(drain, coupled) <+ cc*ddt(V(drain, coupled));
        I(coupled, RFOUT) <+ V(coupled, RFOUT)/rout + white_noise(kt4/rout, "rout");
        I(RFOUT, VSS) <+ c_out*ddt(V(RFOUT, VSS));

        // CASCODE GATE AND SUPPLY
        I(VDD, cascode) <+ V(VDD, cascode)/rcas + white_noise(kt4/rcas, "rcas");
        I(cascode, VSSRF) <+ ccas*ddt(V(cascode, VSSRF));
        I(cascode, VSS) <+ c_cascode*ddt(V(cascode, VSS));
        I(cascode, VSS) <+ i_cascode_clamp + g_cascode_clamp*(V(cascode, VSS) - v_cascode_op);
        I(VDD, VSS) <+ c_decap*ddt(V(VDD, VSS));
        I(VDD, damp) <+ c_damp*ddt(V(VDD, damp));
        I(damp, VSS) <+ V(damp, VSS)/r_damp + white_noise(kt4/r_damp, "r_damp");
        I(VDD, rail) <+ V(VDD, rail)/r_rail;
        I(rail, VSS) <+ c_rail*ddt(V(rail, VSS));
        I(IREF, VSS) <+ V(IREF, VSS)/r_iref;

        // GROUND RETURN
        I(VSSRF, VSS) <+ V(VSSRF, VSS)/r_ground + white_noise(kt4/r_ground, "r_ground");
        I(VSSRF, VSS) <+ c_vssrf_clamp*ddt(V(VSSRF, VSS));
    end
endmodule
