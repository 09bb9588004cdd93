iref_start: EN steps high with the real start-up cell and ptat_gen; iref must start from the start-up cell's kick at TR 0, 16, 31
* EN rises at 0.2 us. Figures per code C: i_n_ua_trC (mean 3.5-4 us), t_settle_us_trC (last time I_N is more than 1 %
* off its final value, from EN high), kick_ua_trC (largest current the start-up cell sinks out of SI).
* t_settle_us = the worst over codes (< 1 us wanted); i_n_min_ua = the smallest final I_N (0 if a code did not start).
.options method=gear reltol=1e-4 rshunt=1e12
.param code=16
VDD VDD 0 {vdd}
VEN EN 0 PWL(0 0 0.2u 0 0.21u {vdd})
VT0 TR0 0 {vdd*(code-2*floor(code/2))}
VT1 TR1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TR2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 TR3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 TR4 0 {vdd*floor(code/16)}
VS0 SL0 0 0
VS1 SL1 0 0
VS2 SL2 0 {vdd}
XI VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA iref
XMLN IN IN 0 0 sg13_lv_nmos w=2u l=1u
XMLF IF IF 0 0 sg13_lv_nmos w=2u l=1u
XMLO IOA IOA 0 0 sg13_lv_nmos w=1u l=1u
XP VDD 0 EN SL0 SL1 SL2 SP VREF VBPU ptat_gen
* the start-up cell's SI pin through a 0 V source, so that its kick current is seen
VKI SI SIS 0
XS VDD 0 EN SP SIS UP startup
.save @n.xmln.nsg13_lv_nmos[ids] i(vki) v(up)
.control
let tw = 0
let imin = 1e9
foreach c 0 16 31
  alterparam code = $c
  reset
  tran 2n 4u
  let iin = @n.xmln.nsg13_lv_nmos[ids]
  meas tran ifin avg iin from=3.5u to=4u
  meas tran kmax max i(vki)
  let bad = abs(iin - ifin) gt 0.01*abs(ifin)
  let tb = time*bad
  let ts = (vecmax(tb) - 0.2u)*1e6
  let a = ifin*1e6
  let k = kmax*1e6
  echo "i_n_ua_tr$c = $&a"
  echo "t_settle_us_tr$c = $&ts"
  echo "kick_ua_tr$c = $&k"
  if ts > tw
    let tw = ts
  end
  if a < imin
    let imin = a
  end
end
echo "t_settle_us = $&tw"
echo "i_n_min_ua = $&imin"
.endc
.end
