// suwake_refosc: behavioural model of the whole IP (frequency and supply current).
//
// Continuous time, no events (no cross, timer, transition, idtmod or absdelay). It maps the
// temperature ($temperature), the supply V(vdd, vss) and the trim pins (SL2..0, TR4..0, each high
// above VDD/2) to the ring's frequency, given as the voltage of f_mhz (1 V per MHz), and to the
// supply current, drawn from vdd and also given as the voltage of idd_ua (1 V per uA). EN low: both 0.
//
// The equations are those of the architecture, section "Principle", each term from one block:
//   I_N      = 1 / R(TR, T)                      iref: R is its trim network, a series string whose
//                                                segments the TR bits short (two pieces: TR4 selects
//                                                whether the A segments are in), in 1/uA
//   I_F      = k_F * I_N                          iref: the regulator's bias, from the same mirror
//   V_REF    = vref(T)                            ptat_gen
//   tilt     = V_BPU - V_REF = k(SL) * (V_PT - V_CT)   ptat_gen: s(T) + sum of SL bits * s_i(T)
//   V_SG,F   = V_T + 2 n U_T ln(exp(sqrt(I_F/I_S)) - 1) + g_line (VDD - 1.2)
//                                                fvf_reg: the follower PMOS (EKV law, I in I_F units)
//   V_R      = V_REF + V_SG,F                     fvf_reg
//   V_SG,P   = V_R - V_BP = V_SG,F - tilt          the opamp is a unity buffer: V_BP = V_BPU
//   I_P      = I_S ln^2(1 + exp((V_SG,P - V_T) / (2 n U_T)))   the starving PMOS, a replica of the
//                                                follower's (same law, same units)
//   1/f      = (A/I_N + B/I_P + C + D/sqrt(I_N I_P)) * (1 + k_R (V_R - 0.95))
//                                                ring_core: the trip-point delay law. A/I_N and B/I_P
//                                                are the two halves' delays (5 C_L (V_tp + delta)/I_N
//                                                and 5 C_L (V_tn + delta)/I_P), C the switch-limited
//                                                part, D the overlap of the two halves' edges, k_R the
//                                                rail's pull on the switch-limited part
// Every coefficient X(T) is a polynomial in dT = T - 27 C: X0 + X1 dT + X2 dT^2 (+ X3 dT^3).
// The parameters are fitted at one corner by refosc/model.py from the block simulations of that
// corner and given on the .model line; the defaults are placeholders that give no figure.
`include "disciplines.vams"
`include "constants.vams"

module refosc_model(vdd, vss, en, sl0, sl1, sl2, tr0, tr1, tr2, tr3, tr4, f_mhz, idd_ua);
    inout vdd, vss;
    input en, sl0, sl1, sl2, tr0, tr1, tr2, tr3, tr4;
    output f_mhz, idd_ua;
    electrical vdd, vss, en, sl0, sl1, sl2, tr0, tr1, tr2, tr3, tr4, f_mhz, idd_ua;

    // iref: R(TR) in 1/uA. r: always in; rb[i]: B segment of TR bit i (shorted when the bit is high);
    // rd: the D segment and ra[i] the A segments, in only while TR4 is low.
    parameter real r_0 = 1.0,   r_1 = 0.0,   r_2 = 0.0;
    parameter real rb0_0 = 0.0, rb0_1 = 0.0, rb0_2 = 0.0;
    parameter real rb1_0 = 0.0, rb1_1 = 0.0, rb1_2 = 0.0;
    parameter real rb2_0 = 0.0, rb2_1 = 0.0, rb2_2 = 0.0;
    parameter real rb3_0 = 0.0, rb3_1 = 0.0, rb3_2 = 0.0;
    parameter real rd_0 = 0.0,  rd_1 = 0.0,  rd_2 = 0.0;
    parameter real ra0_0 = 0.0, ra0_1 = 0.0, ra0_2 = 0.0;
    parameter real ra1_0 = 0.0, ra1_1 = 0.0, ra1_2 = 0.0;
    parameter real ra2_0 = 0.0, ra2_1 = 0.0, ra2_2 = 0.0;
    parameter real ra3_0 = 0.0, ra3_1 = 0.0, ra3_2 = 0.0;
    parameter real k_f = 1.0;
    // ptat_gen: V_REF (V) and the tilt (V): s (all SL bits low) and the weight of each SL bit
    parameter real vref_0 = 0.36, vref_1 = 0.0, vref_2 = 0.0, vref_3 = 0.0;
    parameter real s_0 = 0.0,  s_1 = 0.0,  s_2 = 0.0,  s_3 = 0.0;
    parameter real s0_0 = 0.0, s0_1 = 0.0, s0_2 = 0.0, s0_3 = 0.0;
    parameter real s1_0 = 0.0, s1_1 = 0.0, s1_2 = 0.0, s1_3 = 0.0;
    parameter real s2_0 = 0.0, s2_1 = 0.0, s2_2 = 0.0, s2_3 = 0.0;
    // fvf_reg: the follower PMOS's EKV law (I_S in uA, V_T in V, slope factor n) and its line (V/V)
    parameter real is_0 = 1.0, is_1 = 0.0, is_2 = 0.0;
    parameter real vt_0 = 0.3, vt_1 = 0.0, vt_2 = 0.0;
    parameter real n_0 = 1.2,  n_1 = 0.0,  n_2 = 0.0;
    parameter real g_line = 0.0;
    // ring_core: the delay law (A, B and D in s*uA, C in s) and the rail's pull k_R (1/V)
    parameter real a_0 = 0.0, a_1 = 0.0, a_2 = 0.0;
    parameter real b_0 = 0.0, b_1 = 0.0, b_2 = 0.0;
    parameter real c_0 = 1.0, c_1 = 0.0, c_2 = 0.0;
    parameter real d_0 = 0.0, d_1 = 0.0, d_2 = 0.0;
    parameter real kr_0 = 0.0, kr_1 = 0.0, kr_2 = 0.0;
    // supply current (uA): the references (ptat_gen's at the code 0, iref's per uA of I_N, fvf_reg's
    // own per uA of I_F, the opamp's per uA of I_N), the ring's current from V_R (per uA of I_N and
    // of I_P, and its switched charge per MHz) and the level shifter's (per MHz)
    parameter real ipt_0 = 0.0, ipt_1 = 0.0, ipt_2 = 0.0;
    parameter real kir = 0.0, kfv = 0.0, koa = 0.0;
    parameter real kn = 0.0, kp = 0.0, qr = 0.0, ql_0 = 0.0, ql = 0.0;

    real dT, ut, vh, on;
    real b0, b1, b2, b3, b4, c0, c1, c2;
    real r, i_n, i_f, vref, tilt, vs, is, vt, n, vsgf, vr, vsgp, i_p, per, f, idd;

    analog begin
        dT = $temperature - `P_CELSIUS0 - 27.0;
        ut = `P_K * $temperature / `P_Q;
        vh = 0.5 * V(vdd, vss);
        on = (V(en, vss) > vh) ? 1.0 : 0.0;
        b0 = (V(tr0, vss) > vh) ? 1.0 : 0.0;
        b1 = (V(tr1, vss) > vh) ? 1.0 : 0.0;
        b2 = (V(tr2, vss) > vh) ? 1.0 : 0.0;
        b3 = (V(tr3, vss) > vh) ? 1.0 : 0.0;
        b4 = (V(tr4, vss) > vh) ? 1.0 : 0.0;
        c0 = (V(sl0, vss) > vh) ? 1.0 : 0.0;
        c1 = (V(sl1, vss) > vh) ? 1.0 : 0.0;
        c2 = (V(sl2, vss) > vh) ? 1.0 : 0.0;

        // iref: the trim network and the currents it sets (uA)
        r = (r_0 + r_1 * dT + r_2 * dT * dT)
            + (1 - b0) * (rb0_0 + rb0_1 * dT + rb0_2 * dT * dT)
            + (1 - b1) * (rb1_0 + rb1_1 * dT + rb1_2 * dT * dT)
            + (1 - b2) * (rb2_0 + rb2_1 * dT + rb2_2 * dT * dT)
            + (1 - b3) * (rb3_0 + rb3_1 * dT + rb3_2 * dT * dT)
            + (1 - b4) * ((rd_0 + rd_1 * dT + rd_2 * dT * dT)
                          + (1 - b0) * (ra0_0 + ra0_1 * dT + ra0_2 * dT * dT)
                          + (1 - b1) * (ra1_0 + ra1_1 * dT + ra1_2 * dT * dT)
                          + (1 - b2) * (ra2_0 + ra2_1 * dT + ra2_2 * dT * dT)
                          + (1 - b3) * (ra3_0 + ra3_1 * dT + ra3_2 * dT * dT));
        i_n = 1.0 / r;
        i_f = k_f * i_n;

        // ptat_gen: reference and the slope code's tilt about it
        vref = vref_0 + vref_1 * dT + vref_2 * dT * dT + vref_3 * dT * dT * dT;
        tilt = (s_0 + s_1 * dT + s_2 * dT * dT + s_3 * dT * dT * dT)
               + c0 * (s0_0 + s0_1 * dT + s0_2 * dT * dT + s0_3 * dT * dT * dT)
               + c1 * (s1_0 + s1_1 * dT + s1_2 * dT * dT + s1_3 * dT * dT * dT)
               + c2 * (s2_0 + s2_1 * dT + s2_2 * dT * dT + s2_3 * dT * dT * dT);

        // fvf_reg: the follower's V_SG at I_F, the rail, and the starving PMOS's V_SG
        is = is_0 + is_1 * dT + is_2 * dT * dT;
        vt = vt_0 + vt_1 * dT + vt_2 * dT * dT;
        n = n_0 + n_1 * dT + n_2 * dT * dT;
        vsgf = vt + 2.0 * n * ut * ln(exp(sqrt(i_f / is)) - 1.0) + g_line * (V(vdd, vss) - 1.2);
        vr = vref + vsgf;
        vsgp = vsgf - tilt;
        vs = ln(1.0 + exp((vsgp - vt) / (2.0 * n * ut)));
        i_p = is * vs * vs;

        // ring_core: the trip-point delay law
        per = ((a_0 + a_1 * dT + a_2 * dT * dT) / i_n + (b_0 + b_1 * dT + b_2 * dT * dT) / i_p
               + (c_0 + c_1 * dT + c_2 * dT * dT) + (d_0 + d_1 * dT + d_2 * dT * dT) / sqrt(i_n * i_p))
              * (1.0 + (kr_0 + kr_1 * dT + kr_2 * dT * dT) * (vr - 0.95));
        f = 1.0 / per;

        // supply current (uA)
        idd = (ipt_0 + ipt_1 * dT + ipt_2 * dT * dT) + (kir + koa) * i_n + kfv * i_f
              + kn * i_n + kp * i_p + qr * f * 1e-6 + ql_0 + ql * f * 1e-6;

        V(f_mhz, vss) <+ on * f * 1e-6;
        V(idd_ua, vss) <+ on * idd;
        I(vdd, vss) <+ on * idd * 1e-6;
    end
endmodule
