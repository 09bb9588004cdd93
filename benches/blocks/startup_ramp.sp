startup_ramp: VDD ramps 0 -> 1.26 V in 20 us with EN tied to VDD, then falls to 0.9 V by 40 us; UP threshold up and down
* Real ptat_gen and iref. The start-up cell has its own supply VDDS (same voltage).
* up_rise_vdd_v / up_fall_vdd_v: VDD where UP crosses VDD/2 up and down; up_glitch_ramp_v: highest UP while
* VDD is still below 0.9 V on the way up (it must stay low); i_done_ua: start-up cell current at 1.26 V (21-22 us).
.options method=gear reltol=1e-4 rshunt=1e12
VDD VDD 0 PWL(0 0 20u 1.26 22u 1.26 40u 0.9)
EDDS VDDS 0 VDD 0 1
EEN EN 0 VDD 0 1
VT0 TR0 0 0
VT1 TR1 0 0
VT2 TR2 0 0
VT3 TR3 0 0
ET4 TR4 0 VDD 0 1
VS0 SL0 0 0
VS1 SL1 0 0
ES2 SL2 0 VDD 0 1
XI VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA iref
XMLN IN IN 0 0 sg13_lv_nmos w=2u l=1u
XMLF IF IF 0 0 sg13_lv_nmos w=2u l=1u
XMLO IOA IOA 0 0 sg13_lv_nmos w=1u l=1u
XP VDD 0 EN SL0 SL1 SL2 SP VREF VBPU ptat_gen
XS VDDS 0 EN SP SI UP startup
.save v(up) v(vdd) i(edds)
.control
tran 5n 40u 0 5n
let th = v(vdd)/2
meas tran tr when v(up)=th rise=1 from=8u
meas tran tf when v(up)=th fall=1 from=20u
meas tran vr find v(vdd) at=tr
meas tran vf find v(vdd) at=tf
meas tran ug max v(up) from=0 to=14.29u
meas tran idone avg i(edds) from=21u to=22u
let hy = (vr - vf)*1000
let b = -idone*1e6
echo "up_rise_vdd_v = $&vr"
echo "up_fall_vdd_v = $&vf"
echo "up_hyst_mv = $&hy"
echo "up_glitch_ramp_v = $&ug"
echo "i_done_ua = $&b"
.endc
.end
