iref_hr: worst V_DS - V_DS,sat (PSP vdss) of every device that must stay saturated, at TR 0, 16 and 31
* M5, M5D and MCB are the bottoms of self-cascodes (V_DS ~0.1-0.15 V, at the edge of saturation by design): the tops M5T and MCBT are checked
* (M5DT is a diode).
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
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  let worst = 10
  set wdev = none
  foreach d p1 pc1 p3 pc3 p4 pc4 pin pcin pif pcif pioa pcioa
    let mg = @n.x1.x{$d}.nsg13_lv_pmos[vds] - @n.x1.x{$d}.nsg13_lv_pmos[vdss]
    if mg < worst
      let worst = mg
      set wdev = $d
    end
  end
  foreach d m2 mc2 m5t m6 mcbt mq3
    let mg = @n.x1.x{$d}.nsg13_lv_nmos[vds] - @n.x1.x{$d}.nsg13_lv_nmos[vdss]
    if mg < worst
      let worst = mg
      set wdev = $d
    end
  end
  let wmv = worst*1000
  echo "vds_margin_mv_tr$c = $&wmv"
  echo "worst device at TR $c: $wdev"
  let vds = (v(x1.z))*1000
  echo "vds_mq3_mv_tr$c = $&vds"
end
.endc
.end
