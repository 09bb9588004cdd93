fvf_dc: fvf_reg DC figures (VR, line, load regulation, node X, headroom, supply and off current)
* V_REF 0.3625 V: ptat_gen's level at 27 C, typ, that centres V_R at 0.950 V in the whole circuit (mid codes).
* Block supply VDDB (measured) and the bias source's own supply VIB (the 5 uA reference into IB).
vddb vdd 0 {vdd}
vib vibs 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3625
iib vibs ib 5u
x1 vdd 0 en ib vref vr fvf_reg
* ring load: DC current from VR plus the ring's ~1 pF from VR to VBP (opamp output)
il vr 0 {iload}
cring vr vbp 1p
vbp vbp 0 0.3625
.param iload=20u
.options method=gear reltol=1e-4
.control
* load regulation at the corner supply (each point from a short transient, not from .op alone)
foreach il 0 20u 60u
  alterparam iload=$il
  reset
  tran 20n 6u
  meas tran vr_t avg v(vr) from=5u to=6u
  meas tran x_t avg v(x1.x) from=5u to=6u
  meas tran idd_t avg i(vddb) from=5u to=6u
  let idd_ua = -idd_t*1e6 - {$il}*1e6
  if $il = 0
    echo "vr_0ua_v = $&vr_t"
    echo "x_0ua_v = $&x_t"
  end
  if $il = 20u
    echo "vr_v = $&vr_t"
    echo "vr_20ua_v = $&vr_t"
    echo "x_20ua_v = $&x_t"
    echo "i_vdd_ua = $&idd_ua"
  end
  if $il = 60u
    echo "vr_60ua_v = $&vr_t"
    echo "x_60ua_v = $&x_t"
  end
end
* headroom: V_DS - V_DS,sat (the kit's PSP vdss) of every device that must stay saturated, at 20 uA
* (above the running load: the pass carries 11 uA at slow, -20 C, 1.14 V, trimmed codes, in the
* whole circuit, the follower's I_F included) and at 60 uA (3x the mean ring current, the stability
* bench's top load). The sink MNS sits at D, the bias mirror MNB at NP under its cascode MNBC.
foreach il 20u 60u
  alterparam iload=$il
  reset
  op
  let mv = vector(9)
  let mv[0] = @n.x1.xmns.nsg13_lv_nmos[vds] - @n.x1.xmns.nsg13_lv_nmos[vdss]
  let mv[1] = @n.x1.xmnb.nsg13_lv_nmos[vds] - @n.x1.xmnb.nsg13_lv_nmos[vdss]
  let mv[2] = @n.x1.xmnbc.nsg13_lv_nmos[vds] - @n.x1.xmnbc.nsg13_lv_nmos[vdss]
  let mv[3] = @n.x1.xmnc.nsg13_lv_nmos[vds] - @n.x1.xmnc.nsg13_lv_nmos[vdss]
  let mv[4] = abs(@n.x1.xmf.nsg13_lv_pmos[vds]) - @n.x1.xmf.nsg13_lv_pmos[vdss]
  let mv[5] = abs(@n.x1.xmpt.nsg13_lv_pmos[vds]) - @n.x1.xmpt.nsg13_lv_pmos[vdss]
  let mv[6] = abs(@n.x1.xmp.nsg13_lv_pmos[vds]) - @n.x1.xmp.nsg13_lv_pmos[vdss]
  let mv[7] = abs(@n.x1.xmpv.nsg13_lv_pmos[vds]) - @n.x1.xmpv.nsg13_lv_pmos[vdss]
  let mv[8] = @n.x1.xmnv.nsg13_lv_nmos[vds] - @n.x1.xmnv.nsg13_lv_nmos[vdss]
  let mv = mv*1000
  let m_sink = mv[0]
  let m_nb = mv[1]
  let m_nbc = mv[2]
  let m_cg = mv[3]
  let m_mf = mv[4]
  let m_top = mv[5]
  let m_pass = mv[6]
  let m_pv = mv[7]
  let mmin = vecmin(mv)
  print m_sink m_nb m_nbc m_cg m_mf m_top m_pass m_pv v(x1.d) v(x1.np) v(x1.vcn) v(x1.pb) v(x1.x)
  if $il = 20u
    echo "vds_margin_mv = $&mmin"
    echo "pass_margin_20ua_mv = $&m_pass"
  end
  if $il = 60u
    echo "vds_margin_60ua_mv = $&mmin"
    echo "pass_margin_60ua_mv = $&m_pass"
  end
end
* line: VDD 1.14 -> 1.26 V at 20 uA from two operating points at reltol 1e-6 (the transient's
* reltol 1e-4 is 0.09 mV of V_R, a third of the limit); VIB follows, the bias stays an ideal 5 uA
alterparam iload=20u
reset
option reltol=1e-6 vntol=1e-8
alter vddb dc = 1.14
alter vib dc = 1.14
alter ven dc = 1.14
op
set vlo = $&v(vr)
alter vddb dc = 1.26
alter vib dc = 1.26
alter ven dc = 1.26
op
let dvr_line_mv = (v(vr) - $vlo)*1000
echo "dvr_line_mv = $&dvr_line_mv"
option reltol=1e-4 vntol=1e-6
* off: EN low, bias source off (the reference is off with EN low)
alterparam iload=0
reset
alter ven dc = 0
alter iib dc = 0
tran 20n 6u
meas tran ioff avg i(vddb) from=5u to=6u
meas tran vr_off avg v(vr) from=5u to=6u
let i_off_ua = -ioff*1e6
echo "i_off_ua = $&i_off_ua"
echo "vr_off_v = $&vr_off"
.endc
.end
