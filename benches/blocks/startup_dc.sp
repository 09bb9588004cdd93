startup_dc: sense thresholds and the VDD detector of the start-up cell, cores stood in by ideal currents
* SP and SI are each a PMOS diode fed by a current source, like the cores' mirror gates: SP one unit (w=2u l=2u),
* SI two (m=2), as iref's P2 has two units and the cell's SI copies are doubled to match.
* The detector's reference V_N (its V_BE diodes' bias copies SP) and its own bias (tail, guard, second
* stage, from SI) come from the stand-ins as in the whole circuit.
* i_thr_p_ua / i_thr_i_ua: core current at which DSx crosses VDD/2 (the kick stops, UPx rises);
* vok_rise_vdd_v / vok_fall_vdd_v: VDD detector threshold (VOK at VDD/2) up and down, cores at 2.5 uA
* (a DC sweep: the static trip points, with the cores' currents held, so they differ from the whole
* references' by the cores' own line);
* guard_vdd_v: VDD where the guard (GL) releases on the way up; idd_cell_op_ua: the cell's current at
* the corner's supply, with the parts i_div_ua (divider), i_tail_ua (comparator tail).
.options method=gear reltol=1e-4 rshunt=1e12
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XPP SP SP VDD VDD sg13_lv_pmos w=2u l=2u
XPI SI SI VDD VDD sg13_lv_pmos w=2u l=2u m=2
ISP SP 0 2.5u
ISI SI 0 2.5u
XS VDD 0 EN SP SI UP startup
.control
dc ISP 0 3u 0.01u
let th = v(vdd)/2
meas dc ip when v(xs.dsp)=th rise=1
let a = ip*1e6
echo "i_thr_p_ua = $&a"
alter ISP 2.5u
dc ISI 0 3u 0.01u
let th = v(vdd)/2
meas dc ii when v(xs.dsi)=th rise=1
let b = ii*1e6
echo "i_thr_i_ua = $&b"
alter ISI 2.5u
dc VDD 0.6 1.3 0.001
let th = v(vdd)/2
meas dc vr when v(xs.vok)=th rise=1
meas dc vg when v(xs.gl)=th rise=1
echo "vok_rise_vdd_v = $&vr"
echo "guard_vdd_v = $&vg"
dc VDD 1.3 0.6 -0.001
let th = v(vdd)/2
meas dc vf when v(xs.vok)=th fall=1
echo "vok_fall_vdd_v = $&vf"
op
let c = (-i(vdd) - 5e-6)*1e6
echo "idd_cell_op_ua = $&c"
let id = @n.xs.xmde.nsg13_lv_nmos[ids]*1e6
let it = abs(@n.xs.xmct.nsg13_lv_pmos[ids])*1e6
let il = @n.xs.xmlp.nsg13_lv_nmos[ids]*1e6
echo "i_div_ua = $&id"
echo "i_tail_ua = $&it"
echo "i_load_ua = $&il"
.endc
.end
