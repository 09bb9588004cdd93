startup_tb: EN rises (and a 50 ns EN-low pulse later); the start-up cell brings up the real ptat_gen and iref
* The start-up cell has its own supply VDDS (same voltage) so that its current is measured alone.
* Core up = its current at 90 % of its settled value (PTAT: M1 drain current; iref: I_N into its diode load).
* t_up_us: EN high to both cores up; up_glitch_max_v: highest UP before both are up; t_up_delay_us: both up
* to UP at VDD/2; i_done_ua: start-up cell current 4-5.5 us; i_kick_ua: peak kick current; after the EN-low
* pulse at 6.0-6.05 us the same figures with suffix _2.
.options method=gear reltol=1e-4 rshunt=1e12
VDD VDD 0 {vdd}
VDDS VDDS 0 {vdd}
VEN EN 0 PWL(0 0 0.1u 0 0.11u {vdd} 6.0u {vdd} 6.01u 0 6.05u 0 6.06u {vdd})
VT0 TR0 0 0
VT1 TR1 0 0
VT2 TR2 0 0
VT3 TR3 0 0
VT4 TR4 0 {vdd}
VS0 SL0 0 0
VS1 SL1 0 0
VS2 SL2 0 {vdd}
XI VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA iref
XMLN IN IN 0 0 sg13_lv_nmos w=2u l=1u
XMLF IF IF 0 0 sg13_lv_nmos w=2u l=1u
XMLO IOA IOA 0 0 sg13_lv_nmos w=1u l=1u
XP VDD 0 EN SL0 SL1 SL2 SP VREF VBPU ptat_gen
XS VDDS 0 EN SP SI UP startup
.save v(vdd) v(en) v(up) v(sp) v(si) i(vdds) v(vref) @n.xmln.nsg13_lv_nmos[ids] @n.xp.xm1.nsg13_lv_pmos[ids] @n.xs.xmkp1.nsg13_lv_nmos[ids] @n.xs.xmki1.nsg13_lv_nmos[ids]
.control
tran 2n 9u
let ip = abs(@n.xp.xm1.nsg13_lv_pmos[ids])
let ii = @n.xmln.nsg13_lv_nmos[ids]
let ik = @n.xs.xmkp1.nsg13_lv_nmos[ids] + @n.xs.xmki1.nsg13_lv_nmos[ids]
let th = v(vdd)/2
meas tran ipf avg ip from=4u to=5.5u
meas tran iif avg ii from=4u to=5.5u
let thp = 0.9*ipf
let thi = 0.9*iif
meas tran tp when ip=thp rise=1
meas tran ti when ii=thi rise=1
let tb = max(tp, ti)
meas tran tu when v(up)=th rise=1
meas tran ug max v(up) from=0.11u to=tb
meas tran iimax max ii from=4u to=5.5u
meas tran iimin min ii from=4u to=5.5u
meas tran idone avg i(vdds) from=4u to=5.5u
meas tran ikp max ik from=0.11u to=3u
meas tran upoff max v(up) from=6.03u to=6.06u
meas tran tp2 when ip=thp rise=1 from=6.06u
meas tran ti2 when ii=thi rise=1 from=6.06u
let tb2 = max(tp2, ti2)
meas tran tu2 when v(up)=th rise=1 from=6.06u
meas tran ug2 max v(up) from=6.06u to=tb2
meas tran ipe avg ip from=8.5u to=9u
meas tran iie avg ii from=8.5u to=9u
let a = (tb - 0.11u)*1e6
let a1 = (tp - 0.11u)*1e6
let a2 = (ti - 0.11u)*1e6
let d = (tu - tb)*1e6
let b = -idone*1e6
let k = ikp*1e6
let f = ipf*1e6
let e = iif*1e6
let a3 = (tb2 - 6.06u)*1e6
let d2 = (tu2 - tb2)*1e6
let gp = (ipe/ipf - 1)*100
let gi = (iie/iif - 1)*100
echo "t_up_us = $&a"
echo "t_ptat_up_us = $&a1"
echo "t_iref_up_us = $&a2"
echo "up_glitch_max_v = $&ug"
echo "t_up_delay_us = $&d"
echo "i_done_ua = $&b"
echo "i_kick_ua = $&k"
echo "i_ptat_m1_ua = $&f"
echo "i_n_ua = $&e"
let rp = (iimax - iimin)/iif*100
echo "i_n_ripple_pct = $&rp"
echo "up_off_v = $&upoff"
echo "t_up_2_us = $&a3"
echo "up_glitch_max_2_v = $&ug2"
echo "t_up_delay_2_us = $&d2"
echo "i_ptat_after_pulse_pct = $&gp"
echo "i_n_after_pulse_pct = $&gi"
.endc
.end
