ptat_gen_dc: PTAT core, VREF and VBPU for every slope code from -20 to 85 C; pivot, slope step, curvatures, headroom
* Each code is one DC sweep of temperature from -20 C (the first point starts from the .nodeset;
* start-up is another block, and ptat_gen_tran.sp shows the core holds after a kick).
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSL0 sl0 0 0
VSL1 sl1 0 0
VSL2 sl2 0 0
X1 vdd 0 en sl0 sl1 sl2 sp vref vbpu ptat_gen
.nodeset v(sp)=0.55 v(x1.nq1)=0.75 v(x1.ne)=0.046 v(x1.pt)=0.30 v(x1.t0)=0.32 v(x1.ct)=0.37 v(x1.nq3)=0.75 v(x1.nq4)=0.70 v(vref)=0.30 v(vbpu)=0.30
.options method=gear reltol=1e-4 itl1=1000
.save v(vdd) v(vref) v(vbpu) v(sp) v(x1.ne) v(x1.pt) v(x1.ct) v(x1.vc) i(vdd)
.save @n.x1.xm1.nsg13_lv_pmos[ids] @n.x1.xm1.nsg13_lv_pmos[vds] @n.x1.xm1.nsg13_lv_pmos[vdss]
.save @n.x1.xmct.nsg13_lv_pmos[vds] @n.x1.xmct.nsg13_lv_pmos[vdss]
.save @q.x1.xq3.qnpn13g2[ic]
.save @n.x1.xmpt.nsg13_lv_pmos[vds] @n.x1.xmpt.nsg13_lv_pmos[vdss]
.save @n.x1.xmr4.nsg13_lv_pmos[vds] @n.x1.xmr4.nsg13_lv_pmos[vdss]
.control
* figure vectors live in the const plot, so they outlive each sweep's own plot
setplot const
let vb = vector(24)
let vsup = 0
let c = 0
let v0 = 0
let v1 = 0
let v2 = 0
while c < 8
  let v0 = (c % 2) * vsup
  let v1 = (floor(c / 2) % 2) * vsup
  let v2 = floor(c / 4) * vsup
  alter vsl0 dc = $&v0
  alter vsl1 dc = $&v1
  alter vsl2 dc = $&v2
* temperature points -20 .. 85 C in 1 K steps: index 0 = -20 C, 47 = 27 C, 105 = 85 C
  dc temp -20 85 1
  if c = 0
    setplot const
    let vsup = dc1.vdd[0]
    let vr = dc1.vref
    let ipt = abs(dc1.@n.x1.xm1.nsg13_lv_pmos[ids]) * 1e6
    let idd = -dc1.i(vdd) * 1e6
    let vpt = dc1.x1.pt
    let vct = dc1.x1.ct
    let vcen = dc1.x1.vc
    let iq3 = dc1.@q.x1.xq3.qnpn13g2[ic] * 1e6
    let m_m1 = (dc1.@n.x1.xm1.nsg13_lv_pmos[vds] - dc1.@n.x1.xm1.nsg13_lv_pmos[vdss]) * 1000
    let m_mct = (dc1.@n.x1.xmct.nsg13_lv_pmos[vds] - dc1.@n.x1.xmct.nsg13_lv_pmos[vdss]) * 1000
    let m_mpt = (dc1.@n.x1.xmpt.nsg13_lv_pmos[vds] - dc1.@n.x1.xmpt.nsg13_lv_pmos[vdss]) * 1000
    let m_mr4 = (dc1.@n.x1.xmr4.nsg13_lv_pmos[vds] - dc1.@n.x1.xmr4.nsg13_lv_pmos[vdss]) * 1000
    let vce8 = (dc1.sp - dc1.x1.ne) * 1000
    let c = 1
    continue
  end
  let vb[3*c] = vbpu[0]
  let vb[3*c+1] = vbpu[47]
  let vb[3*c+2] = vbpu[105]
  let c = c + 1
end

* code 0 again, now that the high level is known (its SL pins are all low anyway)
alter vsl0 dc = 0
alter vsl1 dc = 0
alter vsl2 dc = 0
dc temp -20 85 1
let vb[0] = vbpu[0]
let vb[1] = vbpu[47]
let vb[2] = vbpu[105]
setplot const

let vref_m20_v = vr[0]
let vref_27_v = vr[47]
let vref_85_v = vr[105]
let vref_tc_mv_per_k = (vr[105] - vr[0]) / 105 * 1000
* curvature: the quadratic through -20, 27 and 85 C (its x^2 coefficient, exact for a parabola);
* bow: the largest departure of VREF from the straight line through its -20 and 85 C values
let vref_curv_uv_per_k2 = ((vr[105] - vr[47]) / 58 - (vr[47] - vr[0]) / 47) / 105 * 1e6
let ramp = vector(106) / 105
let vline = vr[0] + (vr[105] - vr[0]) * ramp
let vref_bow_mv = vecmax(abs(vr - vline)) * 1000
let i_ptat_m20_ua = ipt[0]
let i_ptat_27_ua = ipt[47]
let i_ptat_85_ua = ipt[105]
let vpt_27_v = vpt[47]
let vct_27_v = vct[47]
let vpt_tc_mv_per_k = (vpt[105] - vpt[0]) / 105 * 1000
let vct_tc_mv_per_k = (vct[105] - vct[0]) / 105 * 1000
let idd_27_ua_dc = idd[47]
print vref_m20_v vref_27_v vref_85_v vref_tc_mv_per_k vref_curv_uv_per_k2 vref_bow_mv i_ptat_m20_ua i_ptat_27_ua i_ptat_85_ua vpt_27_v vct_27_v vpt_tc_mv_per_k vct_tc_mv_per_k idd_27_ua_dc
* the string's ends and centre, each as the quadratic through -20, 27 and 85 C (code 0's sweep; the
* centre VC carries the tilt's bow), and Q3's collector current at -20, 27 and 85 C (its bow falls as
* that current approaches a PTAT one)
let vpt_curv_uv_per_k2 = ((vpt[105] - vpt[47]) / 58 - (vpt[47] - vpt[0]) / 47) / 105 * 1e6
let vct_curv_uv_per_k2 = ((vct[105] - vct[47]) / 58 - (vct[47] - vct[0]) / 47) / 105 * 1e6
let vc_curv_uv_per_k2 = ((vcen[105] - vcen[47]) / 58 - (vcen[47] - vcen[0]) / 47) / 105 * 1e6
let i_q3_m20_ua = iq3[0]
let i_q3_27_ua = iq3[47]
let i_q3_85_ua = iq3[105]
print vpt_curv_uv_per_k2 vct_curv_uv_per_k2 vc_curv_uv_per_k2 i_q3_m20_ua i_q3_27_ua i_q3_85_ua
let vbpu_sl0_m20_v = vb[0]
let vbpu_sl0_27_v = vb[1]
let vbpu_sl0_85_v = vb[2]
let dslope_sl0_uv_per_k = ((vb[2] - vr[105]) - (vb[0] - vr[0])) / 105 * 1e6
let pivot_sl0_uv = (vb[1] - vr[47]) * 1e6
print vbpu_sl0_m20_v vbpu_sl0_27_v vbpu_sl0_85_v dslope_sl0_uv_per_k pivot_sl0_uv
let vbpu_sl1_m20_v = vb[3]
let vbpu_sl1_27_v = vb[4]
let vbpu_sl1_85_v = vb[5]
let dslope_sl1_uv_per_k = ((vb[5] - vr[105]) - (vb[3] - vr[0])) / 105 * 1e6
let pivot_sl1_uv = (vb[4] - vr[47]) * 1e6
print vbpu_sl1_m20_v vbpu_sl1_27_v vbpu_sl1_85_v dslope_sl1_uv_per_k pivot_sl1_uv
let vbpu_sl2_m20_v = vb[6]
let vbpu_sl2_27_v = vb[7]
let vbpu_sl2_85_v = vb[8]
let dslope_sl2_uv_per_k = ((vb[8] - vr[105]) - (vb[6] - vr[0])) / 105 * 1e6
let pivot_sl2_uv = (vb[7] - vr[47]) * 1e6
print vbpu_sl2_m20_v vbpu_sl2_27_v vbpu_sl2_85_v dslope_sl2_uv_per_k pivot_sl2_uv
let vbpu_sl3_m20_v = vb[9]
let vbpu_sl3_27_v = vb[10]
let vbpu_sl3_85_v = vb[11]
let dslope_sl3_uv_per_k = ((vb[11] - vr[105]) - (vb[9] - vr[0])) / 105 * 1e6
let pivot_sl3_uv = (vb[10] - vr[47]) * 1e6
print vbpu_sl3_m20_v vbpu_sl3_27_v vbpu_sl3_85_v dslope_sl3_uv_per_k pivot_sl3_uv
let vbpu_sl4_m20_v = vb[12]
let vbpu_sl4_27_v = vb[13]
let vbpu_sl4_85_v = vb[14]
let dslope_sl4_uv_per_k = ((vb[14] - vr[105]) - (vb[12] - vr[0])) / 105 * 1e6
let pivot_sl4_uv = (vb[13] - vr[47]) * 1e6
print vbpu_sl4_m20_v vbpu_sl4_27_v vbpu_sl4_85_v dslope_sl4_uv_per_k pivot_sl4_uv
let vbpu_sl5_m20_v = vb[15]
let vbpu_sl5_27_v = vb[16]
let vbpu_sl5_85_v = vb[17]
let dslope_sl5_uv_per_k = ((vb[17] - vr[105]) - (vb[15] - vr[0])) / 105 * 1e6
let pivot_sl5_uv = (vb[16] - vr[47]) * 1e6
print vbpu_sl5_m20_v vbpu_sl5_27_v vbpu_sl5_85_v dslope_sl5_uv_per_k pivot_sl5_uv
let vbpu_sl6_m20_v = vb[18]
let vbpu_sl6_27_v = vb[19]
let vbpu_sl6_85_v = vb[20]
let dslope_sl6_uv_per_k = ((vb[20] - vr[105]) - (vb[18] - vr[0])) / 105 * 1e6
let pivot_sl6_uv = (vb[19] - vr[47]) * 1e6
print vbpu_sl6_m20_v vbpu_sl6_27_v vbpu_sl6_85_v dslope_sl6_uv_per_k pivot_sl6_uv
let vbpu_sl7_m20_v = vb[21]
let vbpu_sl7_27_v = vb[22]
let vbpu_sl7_85_v = vb[23]
let dslope_sl7_uv_per_k = ((vb[23] - vr[105]) - (vb[21] - vr[0])) / 105 * 1e6
let pivot_sl7_uv = (vb[22] - vr[47]) * 1e6
print vbpu_sl7_m20_v vbpu_sl7_27_v vbpu_sl7_85_v dslope_sl7_uv_per_k pivot_sl7_uv
let slope_step_uv_per_k = (dslope_sl0_uv_per_k - dslope_sl7_uv_per_k) / 7
* curvature of the tilt VBPU - VREF (the bow that it carries into V_SG,P), as for VREF above
let tilt_curv_sl0_uv_per_k2 = (((vb[2] - vr[105]) - (vb[1] - vr[47])) / 58 - ((vb[1] - vr[47]) - (vb[0] - vr[0])) / 47) / 105 * 1e6
let tilt_curv_sl3_uv_per_k2 = (((vb[11] - vr[105]) - (vb[10] - vr[47])) / 58 - ((vb[10] - vr[47]) - (vb[9] - vr[0])) / 47) / 105 * 1e6
let tilt_curv_sl7_uv_per_k2 = (((vb[23] - vr[105]) - (vb[22] - vr[47])) / 58 - ((vb[22] - vr[47]) - (vb[21] - vr[0])) / 47) / 105 * 1e6
print tilt_curv_sl0_uv_per_k2 tilt_curv_sl3_uv_per_k2 tilt_curv_sl7_uv_per_k2
let pv = vector(8)
let pv[0] = abs(pivot_sl0_uv)
let pv[1] = abs(pivot_sl1_uv)
let pv[2] = abs(pivot_sl2_uv)
let pv[3] = abs(pivot_sl3_uv)
let pv[4] = abs(pivot_sl4_uv)
let pv[5] = abs(pivot_sl5_uv)
let pv[6] = abs(pivot_sl6_uv)
let pv[7] = abs(pivot_sl7_uv)
let pivot_err_27_uv = vecmax(pv)
* headroom at the run's corner, first sweep point (-20 C): V_DS - V_DS,sat of the mirror outputs, V_CE of Q8
let margin_m1_mv = m_m1[0]
let margin_mct_mv = m_mct[0]
let margin_mpt_mv = m_mpt[0]
let margin_mr4_mv = m_mr4[0]
let vce_q8_mv = vce8[0]
let mg = vector(4)
let mg[0] = margin_m1_mv
let mg[1] = margin_mct_mv
let mg[2] = margin_mpt_mv
let mg[3] = margin_mr4_mv
let margin_min_mv = vecmin(mg)
print slope_step_uv_per_k pivot_err_27_uv margin_m1_mv margin_mct_mv margin_mpt_mv margin_mr4_mv margin_min_mv vce_q8_mv
.endc
.end
