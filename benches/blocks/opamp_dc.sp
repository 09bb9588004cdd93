opamp_dc: unity buffer V_BPU -> V_BP: offset, line (VDD 1.14 -> 1.26 V), input range 0.29..0.42 V, headroom, supply current
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IB vdd ib 2.5u
VINP inp 0 0.36
VR vr 0 0.95
CL1 out vr 1p
CL2 out 0 0.2p
X1 vdd 0 en ib inp out out opamp
.options method=gear reltol=1e-4
.save v(out) v(inp) v(vdd) i(vdd) v(x1.nx) v(x1.ny) v(x1.ns) v(x1.vpb)
.save @n.x1.xmt0.nsg13_lv_pmos[vds] @n.x1.xmt0.nsg13_lv_pmos[vdss]
.save @n.x1.xmi2.nsg13_lv_pmos[vds] @n.x1.xmi2.nsg13_lv_pmos[vdss]
.save @n.x1.xmi1.nsg13_lv_pmos[vds] @n.x1.xmi1.nsg13_lv_pmos[vdss]
.save @n.x1.xml2.nsg13_lv_nmos[vds] @n.x1.xml2.nsg13_lv_nmos[vdss]
.save @n.x1.xm6.nsg13_lv_nmos[vds] @n.x1.xm6.nsg13_lv_nmos[vdss]
.save @n.x1.xm7.nsg13_lv_pmos[vds] @n.x1.xm7.nsg13_lv_pmos[vdss]
.control
setplot const
* input range at the run's corner: 0.29 .. 0.42 V in 10 mV steps (index 7 = 0.36 V)
dc vinp 0.29 0.42 0.01
setplot const
let vos = (dc1.out - dc1.inp) * 1000
let vos_mv = vos[7]
let vos_range_mv = vecmax(vos) - vecmin(vos)
let idd_ua = -dc1.i(vdd)[7] * 1e6
let mt = (dc1.@n.x1.xmt0.nsg13_lv_pmos[vds] - dc1.@n.x1.xmt0.nsg13_lv_pmos[vdss]) * 1000
let mi = (dc1.@n.x1.xmi2.nsg13_lv_pmos[vds] - dc1.@n.x1.xmi2.nsg13_lv_pmos[vdss]) * 1000
let mi1 = (dc1.@n.x1.xmi1.nsg13_lv_pmos[vds] - dc1.@n.x1.xmi1.nsg13_lv_pmos[vdss]) * 1000
let ml = (dc1.@n.x1.xml2.nsg13_lv_nmos[vds] - dc1.@n.x1.xml2.nsg13_lv_nmos[vdss]) * 1000
let m6 = (dc1.@n.x1.xm6.nsg13_lv_nmos[vds] - dc1.@n.x1.xm6.nsg13_lv_nmos[vdss]) * 1000
let m7 = (dc1.@n.x1.xm7.nsg13_lv_pmos[vds] - dc1.@n.x1.xm7.nsg13_lv_pmos[vdss]) * 1000
let margin_tail_mv = vecmin(mt)
let margin_pair_mv = vecmin(mi)
let margin_pair1_mv = vecmin(mi1)
let margin_load_mv = vecmin(ml)
let margin_m6_mv = vecmin(m6)
let margin_m7_mv = vecmin(m7)
let mg = vector(6)
let mg[0] = margin_tail_mv
let mg[1] = margin_pair_mv
let mg[2] = margin_pair1_mv
let mg[3] = margin_load_mv
let mg[4] = margin_m6_mv
let mg[5] = margin_m7_mv
let margin_min_mv = vecmin(mg)
let vx_v = dc1.x1.nx[7]
let vy_v = dc1.x1.ny[7]
let vs_v = dc1.x1.ns[7]
let vpb_v = dc1.x1.vpb[7]
print vos_mv vos_range_mv idd_ua margin_tail_mv margin_pair_mv margin_pair1_mv margin_load_mv margin_m6_mv margin_m7_mv margin_min_mv vx_v vy_v vs_v vpb_v
* line: VDD 1.14 -> 1.26 V at 0.36 V in
alter vinp dc = 0.36
dc vdd 1.14 1.26 0.01
setplot const
let dvout_line_mv = (dc2.out[12] - dc2.out[0]) * 1000
print dvout_line_mv
.endc
.end
