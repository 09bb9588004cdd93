iref_ramp: VDD ramps 0 -> 1.26 V in 20 us with EN tied to VDD; iref, started by the real start-up cell, must follow
* Real ptat_gen, startup and iref (TR 16). Figures: i_n_ua (mean 24-25 us, VDD 1.26 V), i_n_21_ua (at 21 us, 1 us after the
* ramp's end), vdd_up_v (VDD where I_N first reaches 90 % of its final value), t_settle_us (last time I_N is more than 1 %
* off its final value, from the ramp's end at 20 us; < 1 us wanted).
.options method=gear reltol=1e-4 rshunt=1e12
VDD VDD 0 PWL(0 0 20u 1.26)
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
XS VDD 0 EN SP SI UP startup
.save @n.xmln.nsg13_lv_nmos[ids] v(vdd)
.control
tran 5n 25u 0 5n
let iin = @n.xmln.nsg13_lv_nmos[ids]
meas tran ifin avg iin from=24u to=25u
meas tran i21 find iin at=21u
let thr = 0.9*ifin
meas tran tup when iin=thr rise=1
meas tran vup find v(vdd) at=tup
let bad = abs(iin - ifin) gt 0.01*abs(ifin)
let tb = time*bad
let ts = (vecmax(tb) - 20u)*1e6
let a = ifin*1e6
let b = i21*1e6
echo "i_n_ua = $&a"
echo "i_n_21_ua = $&b"
echo "vdd_up_v = $&vup"
echo "t_settle_us = $&ts"
.endc
.end
