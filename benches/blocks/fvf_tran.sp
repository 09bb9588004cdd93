fvf_tran: fvf_reg start-up after EN, overshoot and settling of VR to 0.3 mV
* EN rises at 5 ns. The bias arrives late as in the whole circuit: VREF ramps 0 -> 0.3625 V from 50 to
* 250 ns and the 5 uA into IB from 100 to 500 ns (iref comes up after the start-up kick). Load: the
* ring's ~6.4 uA mean from VR (it follows I_N, so it ramps with IB) and its ~1 pF from VR to VBP.
vddb vdd 0 {vdd}
vib vibs 0 {vdd}
ven en 0 pwl(0 0 5n 0 6n {vdd})
vref vref 0 pwl(0 0 50n 0 250n 0.3625)
iib vibs ib pwl(0 0 100n 0 500n 5u)
x1 vdd 0 en ib vref vr fvf_reg
il vr 0 pwl(0 0 100n 0 500n {iload})
cring vr vbp 1p
vbp vbp 0 pwl(0 0 50n 0 250n 0.3625)
.param iload=6.4u
.options method=gear reltol=1e-4
.save v(vr) v(x1.x) i(vddb)
.control
tran 2n 8u
meas tran vr_fin avg v(vr) from=7.5u to=8u
meas tran vr_max max v(vr) from=6n to=8u
let over_mv = (vr_max - vr_fin)*1000
let e = abs(v(vr) - vr_fin)
let late = time * (e gt 0.3m)
let t_settle = (vecmax(late) - 5n)*1e6
meas tran vr_1u2 find v(vr) at=1.205u
meas tran vr_2u find v(vr) at=2.005u
let d_1u2_mv = (vr_1u2 - vr_fin)*1000
let d_2u_mv = (vr_2u - vr_fin)*1000
echo "vr_final_v = $&vr_fin"
echo "overshoot_mv = $&over_mv"
echo "dvr_1u2_mv = $&d_1u2_mv"
echo "dvr_2u_mv = $&d_2u_mv"
echo "t_settle_0p3mv_us = $&t_settle"
wrdata tran.txt v(vr) v(x1.x)
.endc
.end
