iref_dc: I_N against temperature, trim code, supply and output voltage; headroom margin
* The core is brought up by .nodeset (iref_tran.sp shows the kick and that the core holds).
* Loads: IN, IF, IOA held at 0.45 V (the NMOS diodes they feed). I_N = i(VLN).
.options method=gear reltol=1e-4 rshunt=1e12
.param code=16
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VT0 TR0 0 {vdd*(code-2*floor(code/2))}
VT1 TR1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TR2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 TR3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 TR4 0 {vdd*floor(code/16)}
X1 VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA iref
VLN IN 0 0.45
VLF IF 0 0.45
VLO IOA 0 0.45
.nodeset v(X1.Y)=0.23 v(X1.Z)=0.28 v(SI)=0.62 v(X1.SC)=0.6 v(X1.VCP)=0.42 v(X1.YB)=0.19 v(X1.VB)=0.6 v(X1.R1T)=0.07 v(X1.M2D)=0.3 v(X1.P1D)=0.92 v(X1.P3D)=0.92 v(X1.P4D)=0.92 v(X1.N1)=0.96 v(X1.F1)=0.96 v(X1.O1)=0.96 v(X1.PCS)=1.2 v(X1.ENB)=0
.control
* --- temperature at TR 0, 16, 31
foreach c 0 16 31
  alterparam code = $c
  reset
* sweeps start at 27 C (the nodeset's temperature) and walk out in small steps, so each point starts
* from its neighbour's solution (a jump straight to -20 C can land on the zero-current state)
  dc temp 27 -20 -4.7
  let a1 = i(vln)[10]*1e6
  set s1 = $&a1
  dc temp 27 85 5.8
  let a3 = i(vln)[10]*1e6
  set s3 = $&a3
  let a2 = i(vln)[0]*1e6
  let a1 = $s1
  let a3 = $s3
  let tc = (a1 - a3)/a2/(-20 - 85)*1e6
  echo "i_n_ua_m20_tr$c = $&a1"
  echo "i_n_ua_27_tr$c = $&a2"
  echo "i_n_ua_85_tr$c = $&a3"
  echo "tc_ppmk_tr$c = $&tc"
end
* --- 32-code table at the corner's temperature
setplot const
let tab = vector(32)
let kk = 0
while kk < 32
  alterparam code = $&kk
  reset
  op
  let ii = i(vln)*1e6
  set iiv = $&ii
  setplot const
  let tab[kk] = $iiv
  let kk = kk + 1
end
let kk = 0
let smax = 0
while kk < 31
  let st = (tab[kk+1]/tab[kk] - 1)*100
  let tk = tab[kk]
  echo "i_n_ua_code$&kk = $&tk"
  if st > smax
    let smax = st
  end
  let kk = kk + 1
end
let tk = tab[31]
echo "i_n_ua_code31 = $&tk"
let span = tab[31]/tab[0]
echo "span_31_over_0 = $&span"
echo "step_max_pct = $&smax"
* --- TR 16: outputs, supply push, output-node push
alterparam code = 16
reset
op
let iin = i(vln)*1e6
let iif = i(vlf)*1e6
let ioa = i(vlo)*1e6
echo "i_n_ua = $&iin"
echo "i_f_ua = $&iif"
echo "i_oa_ua = $&ioa"
dc vdd 1.14 1.26 0.01
meas dc ilo find i(vln) at=1.14
meas dc ihi find i(vln) at=1.26
let dv = (ihi/ilo - 1)*100
echo "dvdd_in_pct = $&dv"
dc vln 0.3 0.7 0.01
meas dc ilo2 find i(vln) at=0.3
meas dc ihi2 find i(vln) at=0.7
let dout = (ihi2/ilo2 - 1)*100
echo "dout_in_pct = $&dout"
.endc
.end
