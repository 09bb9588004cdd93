iref_stab: CTAT loop gain of iref (Z -> M5 -> SC -> P4 -> YB -> MQ3 -> Z), loop opened at the gates of M5 and its self-cascode top M5T
* The loop sits inside the cell, so the control block copies the cell's netlist as the runner included it
* (netlist/iref.spice) into brk.sp with M5's gate on a break node BG: L 1 GH from Z closes it at DC (the
* operating point is the closed loop's), C 1 F injects the AC test signal; T = -v(Z)/v(BG).
* Lines starting with "*@ " are the loop deck (brk.sp); this outer circuit is only the cell, off.
* Figures at TR 0, 16, 31: a0_db_trC, ugf_mhz_trC, pm_deg_trC; pm_deg and ugf_mhz = the worst PM over codes and its UGF.
*@ .options method=gear reltol=1e-4 rshunt=1e12
*@ .param code=16
*@ VDD VDD 0 {vdd}
*@ VEN EN 0 {vdd}
*@ VT0 TR0 0 {vdd*(code-2*floor(code/2))}
*@ VT1 TR1 0 {vdd*(floor(code/2)-2*floor(code/4))}
*@ VT2 TR2 0 {vdd*(floor(code/4)-2*floor(code/8))}
*@ VT3 TR3 0 {vdd*(floor(code/8)-2*floor(code/16))}
*@ VT4 TR4 0 {vdd*floor(code/16)}
*@ X1 VDD 0 EN TR0 TR1 TR2 TR3 TR4 SI IN IF IOA BG BX irefb
*@ VX BX 0 0 ac 1
*@ XMLN IN IN 0 0 sg13_lv_nmos w=2u l=1u
*@ XMLF IF IF 0 0 sg13_lv_nmos w=2u l=1u
*@ XMLO IOA IOA 0 0 sg13_lv_nmos w=1u l=1u
*@ .nodeset v(X1.Y)=0.23 v(X1.Z)=0.28 v(BG)=0.28 v(SI)=0.62 v(X1.SC)=0.6 v(X1.VCP)=0.42 v(X1.YB)=0.19 v(X1.VB)=0.6 v(X1.R1T)=0.07 v(X1.M2D)=0.3 v(X1.P1D)=0.92 v(X1.P3D)=0.92 v(X1.P4D)=0.92 v(X1.N1)=0.96 v(X1.F1)=0.96 v(X1.O1)=0.96 v(X1.PCS)=1.2 v(X1.ENB)=0
*@ .control
*@ let pmw = 360
*@ let ugw = 0
*@ foreach c 0 16 31
*@   alterparam code = $c
*@   reset
*@   op
*@   let iin = @n.xmln.nsg13_lv_nmos[ids]*1e6
*@   echo "i_n_op_ua_tr$c = $&iin"
*@   ac dec 40 1k 1g
*@   let t = -v(x1.z)/v(bg)
*@   let tm = db(t)
*@   let tp = 180/pi*cph(t)
*@   meas ac a0 find tm at=1k
*@   meas ac fu when tm=0 fall=1
*@   meas ac phu find tp when tm=0 fall=1
*@   let p0 = tp[0]
*@   let pm = 180 + phu - 360*floor((p0 + 180)/360)
*@   let ugf = fu/1e6
*@   echo "a0_db_tr$c = $&a0"
*@   echo "ugf_mhz_tr$c = $&ugf"
*@   echo "pm_deg_tr$c = $&pm"
*@   if pm < pmw
*@     let pmw = pm
*@     let ugw = ugf
*@   end
*@ end
*@ echo "pm_deg = $&pmw"
*@ echo "ugf_mhz = $&ugw"
*@ .endc
*@ .end
VDD VDD 0 {vdd}
X0 VDD 0 0 0 0 0 0 0 SI IN IF IOA iref
RN IN 0 1meg
RF IF 0 1meg
RO IOA 0 1meg
* Lines starting with "*A " are the awk script that writes brk.sp (kept out of ngspice's $-substitution):
* the runner's title, model and corner lines, the cell copy, then the "*@ " lines.
*A FNR == 1 { print > "brk.sp"; next }
*A /^\.lib / || /^\.temp / || /^\.param vdd/ || /^\.include .*models/ { print  > "brk.sp"}
*A /^\.include .*netlist\/iref\.spice/ { cell = $2 }
*A /^\*@ / { h[++nh] = substr($0, 4) }
*A END {
*A   while ((getline ln < cell) > 0) {
*A     n = split(ln, f, " ")
*A     if (f[1] == ".subckt" && f[2] == "iref") { on = 1; sub(/ iref /, " irefb ", ln); ln = ln " BG BX" }
*A     if (on && (f[1] == "XM5" || f[1] == "XM5T")) { f[3] = "BG"; ln = f[1]; for (i = 2; i <= n; i++) ln = ln " " f[i] }
*A     if (on && f[1] == ".ends") { print "LBRK Z BG 1e9" > "brk.sp"; print "CBRK BG BX 1"  > "brk.sp"}
*A     if (on) print ln > "brk.sp"
*A     if (f[1] == ".ends") on = 0
*A   }
*A   for (i = 1; i <= nh; i++) print h[i] > "brk.sp"
*A }
.control
shell grep ^[*]A deck.sp | cut -c4- | tee brk.awk | wc -l
shell awk -f brk.awk deck.sp
source brk.sp
.endc
.end
