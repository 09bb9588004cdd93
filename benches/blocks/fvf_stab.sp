fvf_stab: fvf_reg loop gain at the pass gate (Tian double injection) at 0, 20 and 60 uA of ring load
* The loop is broken at the cell's 0 V source VPRB (from X to the pass gate XG): its AC magnitude is
* set here with alter (voltage injection), and the shunt injection is a current source from this
* deck into the cell's node X (x1.x). T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)) is the return
* ratio (positive at DC for negative feedback); pm = 180 + phase(T) at |T| = 1.
vddb vdd 0 {vdd}
vib vibs 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.3625
iib vibs ib 5u
x1 vdd 0 en ib vref vr fvf_reg
iprb 0 x1.x dc 0 ac 0
il vr 0 {iload}
cring vr vbp 1p
vbp vbp 0 0.3625
.param iload=20u
.options method=gear reltol=1e-4
.control
let pmv = vector(3)
let ugv = vector(3)
let k = 0
foreach il 0 20u 60u
  alterparam iload=$il
  reset
  op
  alter @v.x1.vprb[acmag] = 1
  alter @iprb[acmag] = 0
  ac dec 20 1k 1g
  let v1 = v(x1.x)
  let i1 = i(v.x1.vprb)
  set p1 = $curplot
  alter @v.x1.vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 20 1k 1g
  let v2 = v(x1.x)
  let i2 = i(v.x1.vprb)
  let v1 = {$p1}.v1
  let i1 = {$p1}.i1
  let t = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t0 find tdb at=1k
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let ugfm = ugf/1e6
  let pmv[k] = pm
  let ugv[k] = ugfm
  let k = k + 1
  if $il = 0
    echo "pm_0ua_deg = $&pm"
    echo "ugf_0ua_mhz = $&ugfm"
    echo "t0_0ua_db = $&t0"
  end
  if $il = 20u
    echo "pm_20ua_deg = $&pm"
    echo "ugf_20ua_mhz = $&ugfm"
    echo "t0_20ua_db = $&t0"
  end
  if $il = 60u
    echo "pm_60ua_deg = $&pm"
    echo "ugf_60ua_mhz = $&ugfm"
    echo "t0_60ua_db = $&t0"
  end
end
let pmmin = vecmin(pmv)
let ugmax = vecmax(ugv)
echo "pm_deg = $&pmmin"
echo "ugf_mhz = $&ugmax"
.endc
.end
