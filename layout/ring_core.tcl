# layout/ring_core.tcl: draws the ring core (netlist/ring_core.spice) in Magic with the kit's device
# generators and writes build/ring_core.gds. Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring_core.tcl
# One cell, wires drawn here (no router). Floor plan, bottom to top:
#   VSS rail on a substrate tie | NMOS starving array D 1 2 3 4 5 ND 5 4 3 2 1 D (w 2 l 2; common
#   centroid about the mirror diode ND), IBN gate bar below it | channel N: s1..s5 | stage row N:
#   MNIk, XCNk, VSS rail on a tie | channel M: ring nodes n1..n5 | stage row P: MPIk, XCPk, VR rail
#   on a well tie | channel P: p1..p5 | PMOS starving array D 1 2 3 4 5 5 4 3 2 1 D (w 2 l 1), VBP
#   gate bar above it | VR rail on a well tie. XCBN left of the NMOS array, XCBP right of the PMOS.
# Tracks are Metal3, verticals Metal2. Equal wires: the tracks of a channel have one length, every
# vertical that meets a channel spans all of it (its via on its own track), and one guard track on a
# rail lies outside each channel, so every node track has a neighbour on both sides. Stages sit
# folded (1 5 2 4 3) so that no ring node runs back across the row.
# V_BN (IBN) and V_BP stay on their gate bars at the outer edges, away from the ring channels.
# Dummies: D, S and G on their rail (VSS or VR); LVS drops them as shorted devices.
drc off
file mkdir build
cd build
foreach f [glob -nocomplain *.mag] { file delete $f }   ;# never load a stale cell

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}
# via1 and via2 with 0.4 um pads on both metals (V1/V2 and their enclosures)
proc V1 {x y} { R metal1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                R via1   [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
proc V2 {x y} { R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                R via2   [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
proc M2V {x y1 y2} { R metal2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc M2H {y x1 x2} { R metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc M3H {y x1 x2} { R metal3 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
# two guard tracks on a rail, one track pitch tp outside the five node tracks of a channel (first
# node track at y0), so that every node track has a neighbour on both sides; joined by a Metal3
# comb at xc beyond the node tracks' end and taken down to the rail at yr (VSS or VR)
proc guards {y0 tp x1 x2 xc yr} {
    set yb [expr {$y0 - $tp}]; set yt [expr {$y0 + 5*$tp}]
    M3H $yb $x1 $x2; M3H $yt $x1 $x2
    R metal3 [expr {$xc-0.2}] [expr {min($yr, $yb) - 0.2}] [expr {$xc+0.2}] [expr {max($yr, $yt) + 0.15}]
    V2 $xc $yr; V1 $xc $yr
}

# ---- the kit's devices, one generated cell per size (sg13g2 Magic generators) ----------------
# topc 1 puts the gate contact above the channel, botc 1 below.
set dev {}
proc mkdev {name type params} {
    global dev
    load $name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] {viagate 0 viasrc 0 viadrn 0 nf 1 m 1} $params]
    select top cell
    set b [box values]
    dict set dev $name bbox $b
    foreach t {D S G} { findlabel $t; dict set dev $name $t [lrange [box values] 0 1] }
    if {[lindex [dict get $dev $name G] 1] * ([dict get $params topc] ? 1 : -1) < 0} {
        puts stderr "ring_core.tcl: $name gate contact on the wrong side"; exit 1 }
}
mkdev mns  sg13_lv_nmos {w 2 l 2 topc 0 botc 1}       ;# XMNS, XMND, NMOS dummies: gate below
mkdev mps  sg13_lv_pmos {w 2 l 1 topc 1 botc 0}       ;# XMPS, PMOS dummies: gate above
mkdev mni  sg13_lv_nmos {w 0.15 l 0.13 topc 1 botc 0} ;# XMNI: gate above
mkdev mpi  sg13_lv_pmos {w 0.3 l 0.13 topc 0 botc 1}  ;# XMPI: gate below
mkdev cn   sg13_lv_nmos {w 1.80 l 2 topc 1 botc 0}    ;# XCN: gate above (C_L, width as netlist/ring_core.spice)
mkdev cp   sg13_lv_pmos {w 1.80 l 2 topc 0 botc 1}    ;# XCP: gate below (C_L, width as netlist/ring_core.spice)
mkdev cbn  sg13_lv_nmos {w 5 l 5 topc 1 botc 0}       ;# XCBN: gate above
mkdev cbp  sg13_lv_pmos {w 10 l 10 topc 0 botc 1}     ;# XCBP: gate below
proc T {c t} { global dev; return [dict get $dev $c $t] }
proc BB {c i} { global dev; return [lindex [dict get $dev $c bbox] $i] }

load ring_core -silent
proc place {c name x y} {
    box values $x $y $x $y
    getcell $c child 0 0 parent $x $y
    identify $name
}

# ---- y plan ------------------------------------------------------------------------------------
set YA 0.0                   ;# NMOS array centre
set TPN 0.8                  ;# track pitch of channels N and P
set TPM 1.0                  ;# track pitch of channel M (ring nodes)
set YSN 2.2                  ;# channel N, track s1
set YB 8.8                   ;# stage row N centre
set YNM [expr {$YB + 2.8}]   ;# channel M, track n1
set YC [expr {$YB + 9.6}]    ;# stage row P centre
set YSP [expr {$YC + 3.6}]   ;# channel P, track p1
set YD [expr {$YC + 9.4}]    ;# PMOS array centre
set VSS0 {-3.4 -2.4}         ;# bottom VSS rail
set VSSB [list [expr {$YB-2.2}] [expr {$YB-1.6}]]
set VRC  [list [expr {$YC+2.0}] [expr {$YC+2.6}]]
set VRT  [list [expr {$YD+2.2}] [expr {$YD+3.2}]]

# ---- NMOS array: D 1 2 3 4 5 ND 5 4 3 2 1 D, pitch 3.4 -------------------------------------------
set PA 3.4
set nord {D 1 2 3 4 5 M 5 4 3 2 1 D}
set nx {}
for {set i 0} {$i < 13} {incr i} { lappend nx [expr {($i - 6) * $PA}] }
# ---- PMOS array: D 1 2 3 4 5 5 4 3 2 1 D, pitch 3.2 ---------------------------------------------
set PP 3.2
set pord {D 1 2 3 4 5 5 4 3 2 1 D}
set px {}
for {set i 0} {$i < 12} {incr i} { lappend px [expr {($i - 5.5) * $PP}] }

# ---- stage columns: x0 of stage k; the channel verticals must clear the array drains by 0.7 um ---
set PS 6.5
# Stages sit folded, in the order 1 5 2 4 3, so that no ring node runs back across the row: each
# node's track spans one or two stage pitches and is then drawn to the length of the longest.
set spos {0 2 4 3 1}
# Rows of channel M, n1..n5: n1 n3 n5 n2 n4 from the bottom, so that neighbouring tracks carry nodes
# two stages apart (72 degrees, nearly in phase) and never a stage's input beside its output.
set nrow {0 3 1 4 2}
set nd [lindex [T mns D] 0]
set pd [lindex [T mps D] 0]
set best ""
for {set j -60} {$j <= 60} {incr j} {
    set x0 [expr {-14.6 + $j * 0.05}]
    set ok 1
    for {set k 0} {$k < 5} {incr k} {
        set xs [expr {$x0 + [lindex $spos $k]*$PS + 1.0}]
        foreach x $nx { if {abs($x + $nd - $xs) < 0.7} { set ok 0 } }
        foreach x $px { if {abs($x + $pd - $xs) < 0.7} { set ok 0 } }
    }
    if {$ok && ($best eq "" || abs($x0 + 14.6) < abs($best + 14.6))} { set best $x0 }
}
if {$best eq ""} { puts stderr "ring_core.tcl: no stage offset clears the array drains"; exit 1 }
set XS0 $best
set sx {}
for {set k 0} {$k < 5} {incr k} { lappend sx [expr {$XS0 + [lindex $spos $k]*$PS}] }

# x extent of the ring channels and rails
set XNL [expr {[lindex $nx 1] + $nd - 0.2}]
set XNR [expr {[lindex $nx 11] + $nd + 0.2}]
set XPL [expr {[lindex $px 1] + $pd - 0.2}]
set XPR [expr {[lindex $px 10] + $pd + 0.2}]
foreach x $sx { set XNL [expr {min($XNL, $x + 0.8)}]; set XNR [expr {max($XNR, $x + 1.2)}]
                set XPL [expr {min($XPL, $x + 0.8)}]; set XPR [expr {max($XPR, $x + 1.2)}] }
set XML [expr {$XS0 - 1.2}]
set XMR [expr {$XS0 + 4*$PS + 3.2}]

# x extent of the outer rails: from XCBN (left of the NMOS array) to XCBP (right of the PMOS array)
set xcbn [expr {[lindex $nx 0] + [BB mns 0] - 2.5 - [BB cbn 2]}]
set xcbp [expr {[lindex $px 11] + [BB mps 2] + 2.0 - [BB cbp 0]}]
set XLO [q [expr {$xcbn + [BB cbn 0] - 1.0}]]
set XHI [q [expr {$xcbp + [BB cbp 2] + 1.0}]]
set xl [expr {[lindex $nx 0] + [BB mns 0] - 0.9}]   ;# VSS strap, bottom rail to row N
set xr [expr {[lindex $px 11] + [BB mps 2] + 0.9}]  ;# VR strap, row P to top rail

# ---- NMOS array ----------------------------------------------------------------------------------
set gy [lindex [T mns G] 1]
set ybar [expr {$YA + $gy - 0.255}]         ;# IBN gate bar centre
set ns [T mns S]; set ndd [T mns D]
for {set i 0} {$i < 13} {incr i} {
    set x [lindex $nx $i]; set u [lindex $nord $i]
    place mns [expr {$u eq "D" ? "XDN$i" : ($u eq "M" ? "XMND" : "XMNS${u}_$i")}] $x $YA
    set xs [expr {$x + [lindex $ns 0]}]; set ys [expr {$YA + [lindex $ns 1]}]
    set xd [expr {$x + [lindex $ndd 0]}]; set yd [expr {$YA + [lindex $ndd 1]}]
    if {$u eq "D"} {
        # dummy: source, drain and gate joined on Metal1 down to the VSS rail
        R metal1 [expr {$x + [BB mns 0]}] [lindex $VSS0 1] [expr {$x + [BB mns 2]}] $ys
        continue
    }
    V1 $xs $ys; M2V $xs [expr {([lindex $VSS0 0]+[lindex $VSS0 1])/2}] $ys
    V1 $xs [expr {([lindex $VSS0 0]+[lindex $VSS0 1])/2}]
    V1 $xd $yd
    if {$u eq "M"} {
        M2V $xd $ybar $yd; V1 $xd $ybar     ;# diode: drain on the gate bar
    } else {
        M2V $xd $yd [expr {$YSN + 4*$TPN + 0.2}]
        V2 $xd [expr {$YSN + ($u-1)*$TPN}]
    }
}
set bxl [expr {[lindex $nx 1] - 1.3}]; set bxr [expr {[lindex $nx 11] + 1.3}]
R metal1 $bxl [expr {$ybar - 0.275}] $bxr [expr {$YA + $gy + 0.02}]
# tie under the bottom rail
R metal1 $XLO [lindex $VSS0 0] $XHI [lindex $VSS0 1]
R psd [expr {[lindex $nx 0]-1.3}] [expr {[lindex $VSS0 0]+0.2}] [expr {[lindex $nx 12]+1.3}] [expr {[lindex $VSS0 1]-0.2}]
R psc [expr {[lindex $nx 0]-1.2}] [expr {[lindex $VSS0 0]+0.3}] [expr {[lindex $nx 12]+1.2}] [expr {[lindex $VSS0 1]-0.3}]

# XCBN left of the array: gate (above) to the IBN bar on Metal2 over the dummy
set ycbn [expr {$YA + 0.6}]
place cbn XCBN $xcbn $ycbn
foreach t {D S} {
    set p [T cbn $t]
    R metal1 [expr {$xcbn+[lindex $p 0]-0.15}] [lindex $VSS0 1] [expr {$xcbn+[lindex $p 0]+0.15}] [expr {$ycbn+[lindex $p 1]}]
}
set g [T cbn G]; set gx [expr {$xcbn+[lindex $g 0]}]; set gyy [expr {$ycbn+[lindex $g 1]}]
V1 $gx $gyy; M2V $gx $ybar $gyy; M2H $ybar $gx [expr {[lindex $nx 1] - 1.0}]; V1 [expr {[lindex $nx 1] - 1.0}] $ybar

# ---- channel N: s1..s5 --------------------------------------------------------------------------
for {set k 0} {$k < 5} {incr k} { M3H [expr {$YSN + $k*$TPN}] $XNL $XNR }
guards $YSN $TPN [expr {$XNL - 0.8}] $XNR [expr {$XNL - 0.65}] [expr {([lindex $VSSB 0]+[lindex $VSSB 1])/2}]

# ---- stage rows -----------------------------------------------------------------------------------
R metal1 [expr {$xl - 0.6}] [lindex $VSSB 0] [expr {$XMR + 1.0}] [lindex $VSSB 1]
R psd [expr {$XML}] [expr {[lindex $VSSB 0]+0.05}] [expr {$XMR}] [expr {[lindex $VSSB 1]-0.05}]
R psc [expr {$XML+0.1}] [expr {[lindex $VSSB 0]+0.15}] [expr {$XMR-0.1}] [expr {[lindex $VSSB 1]-0.15}]
R metal1 [expr {$XML - 1.0}] [lindex $VRC 0] [expr {$xr + 0.6}] [lindex $VRC 1]
R nsd [expr {$XML}] [expr {[lindex $VRC 0]+0.05}] [expr {$XMR}] [expr {[lindex $VRC 1]-0.05}]
R nsc [expr {$XML+0.1}] [expr {[lindex $VRC 0]+0.15}] [expr {$XMR-0.1}] [expr {[lindex $VRC 1]-0.15}]
set ygn [expr {$YB + 1.6}]    ;# gate vias of row N
set ygp [expr {$YC - 1.6}]    ;# gate vias of row P
for {set k 0} {$k < 5} {incr k} {
    set x0 [lindex $sx $k]; set kk [expr {$k+1}]
    set kin [expr {$k == 0 ? 5 : $k}]       ;# input of stage k+1 is n_k (stage 1: RING = n5)
    place mni XMNI$kk $x0 $YB
    place cn  XCN$kk [expr {$x0 + 3.0}] $YB
    place mpi XMPI$kk $x0 $YC
    place cp  XCP$kk [expr {$x0 + 3.0}] $YC
    # MNI drain -> OUT (x0-1), source -> s_k (x0+1), gate -> IN (x0)
    foreach {c yy} [list mni $YB mpi $YC] {
        set d [T $c D]; set s [T $c S]
        R metal1 [expr {$x0 - 1.15}] [expr {$yy+[lindex $d 1]-0.08}] [expr {$x0+[lindex $d 0]+0.05}] [expr {$yy+[lindex $d 1]+0.08}]
        V1 [expr {$x0 - 1.0}] [expr {$yy+[lindex $d 1]}]
        R metal1 [expr {$x0+[lindex $s 0]-0.05}] [expr {$yy+[lindex $s 1]-0.08}] [expr {$x0 + 1.15}] [expr {$yy+[lindex $s 1]+0.08}]
        V1 [expr {$x0 + 1.0}] [expr {$yy+[lindex $s 1]}]
        set g [T $c G]; set yg [expr {$c eq "mni" ? $ygn : $ygp}]
        R metal1 [expr {$x0-0.13}] [expr {$yy+[lindex $g 1]}] [expr {$x0+0.13}] $yg
        V1 $x0 $yg
    }
    set ydn [expr {$YB+[lindex [T mni D] 1]}]; set ydp [expr {$YC+[lindex [T mpi D] 1]}]
    set ysn [expr {$YB+[lindex [T mni S] 1]}]; set ysp [expr {$YC+[lindex [T mpi S] 1]}]
    M2V [expr {$x0 - 1.0}] $ydn $ydp                      ;# OUT_k
    M2V $x0 $ygn $ygp                                     ;# IN_k
    M2V [expr {$x0 + 3.0}] $ygn $ygp                      ;# CAP_k
    V2 [expr {$x0 - 1.0}] [expr {$YNM + [lindex $nrow $k]*$TPM}]
    V2 [expr {$x0 + 3.0}] [expr {$YNM + [lindex $nrow $k]*$TPM}]
    V2 $x0 [expr {$YNM + [lindex $nrow [expr {$kin-1}]]*$TPM}]
    # sources to the starving channels, spanning the whole channel
    M2V [expr {$x0 + 1.0}] [expr {$YSN - 0.2}] $ysn
    V2 [expr {$x0 + 1.0}] [expr {$YSN + $k*$TPN}]
    M2V [expr {$x0 + 1.0}] $ysp [expr {$YSP + 4*$TPN + 0.2}]
    V2 [expr {$x0 + 1.0}] [expr {$YSP + $k*$TPN}]
    # load caps: gates to CAP_k, source and drain to the rails
    foreach {c yy rail} [list cn $YB [lindex $VSSB 1] cp $YC [lindex $VRC 0]] {
        set g [T $c G]
        R metal1 [expr {$x0+3.0-0.15}] [expr {$yy+[lindex $g 1]}] [expr {$x0+3.0+0.15}] [expr {$c eq "cn" ? $ygn : $ygp}]
        V1 [expr {$x0 + 3.0}] [expr {$c eq "cn" ? $ygn : $ygp}]
        foreach t {D S} {
            set p [T $c $t]; set xt [expr {$x0+3.0+[lindex $p 0]}]
            R metal1 [expr {$xt-0.15}] $rail [expr {$xt+0.15}] [expr {$yy+[lindex $p 1]}]
        }
    }
}
# ---- channel M: n1..n5 (n5 = RING) ----------------------------------------------------------------
# n_k joins OUT_k and CAP_k of stage k to IN of stage k+1; every track gets the longest one's length
set span {}
for {set k 0} {$k < 5} {incr k} {
    set x0 [lindex $sx $k]; set x1 [lindex $sx [expr {($k+1) % 5}]]
    set a [expr {min($x0 - 1.0, $x1) - 0.2}]; set b [expr {max($x0 + 3.0, $x1) + 0.2}]
    lappend span [list $a $b]
}
set LT 0
foreach ab $span { set LT [expr {max($LT, [lindex $ab 1] - [lindex $ab 0])}] }
set ringx ""
for {set k 0} {$k < 5} {incr k} {
    lassign [lindex $span $k] a b
    if {$a + $LT <= $XMR} { set b [expr {$a + $LT}] } else { set a [expr {$b - $LT}] }
    M3H [expr {$YNM + [lindex $nrow $k]*$TPM}] $a $b
    if {$k == 4} { set ringx $a }
}
puts "ring node track length = [format %.2f $LT] um"
guards $YNM $TPM [expr {$XML - 0.8}] $XMR [expr {$XML - 0.65}] [expr {([lindex $VSSB 0]+[lindex $VSSB 1])/2}]
# ---- channel P: p1..p5 --------------------------------------------------------------------------
for {set k 0} {$k < 5} {incr k} { M3H [expr {$YSP + $k*$TPN}] $XPL $XPR }
guards $YSP $TPN $XPL [expr {$XPR + 0.8}] [expr {$XPR + 0.65}] [expr {([lindex $VRC 0]+[lindex $VRC 1])/2}]

# ---- PMOS array ----------------------------------------------------------------------------------
set gy [lindex [T mps G] 1]
set ybp [expr {$YD + $gy + 0.255}]         ;# VBP gate bar centre
set ps [T mps S]; set pdd [T mps D]
set yvr [expr {([lindex $VRT 0]+[lindex $VRT 1])/2}]
for {set i 0} {$i < 12} {incr i} {
    set x [lindex $px $i]; set u [lindex $pord $i]
    place mps [expr {$u eq "D" ? "XDP$i" : "XMPS${u}_$i"}] $x $YD
    set xs [expr {$x + [lindex $ps 0]}]; set ys [expr {$YD + [lindex $ps 1]}]
    set xd [expr {$x + [lindex $pdd 0]}]; set yd [expr {$YD + [lindex $pdd 1]}]
    if {$u eq "D"} {
        R metal1 [expr {$x + [BB mps 0]}] $ys [expr {$x + [BB mps 2]}] [lindex $VRT 0]
        continue
    }
    V1 $xs $ys; M2V $xs $ys $yvr; V1 $xs $yvr
    V1 $xd $yd; M2V $xd [expr {$YSP - 0.2}] $yd
    V2 $xd [expr {$YSP + ($u-1)*$TPN}]
}
set bxl [expr {[lindex $px 1] - 1.3}]; set bxr [expr {[lindex $px 10] + 1.6}]
R metal1 $bxl [expr {$YD + $gy - 0.02}] $bxr [expr {$ybp + 0.275}]
R metal1 $XLO [lindex $VRT 0] $XHI [lindex $VRT 1]
R nsd [expr {[lindex $px 0]-1.0}] [expr {[lindex $VRT 0]+0.2}] [expr {[lindex $px 11]+1.0}] [expr {[lindex $VRT 1]-0.2}]
R nsc [expr {[lindex $px 0]-0.9}] [expr {[lindex $VRT 0]+0.3}] [expr {[lindex $px 11]+0.9}] [expr {[lindex $VRT 1]-0.3}]

# XCBP right of the array: gate (below) to the VBP bar on Metal2 over the dummy
set ycbp [expr {[lindex $VRT 0] - 0.7 - [BB cbp 3]}]
place cbp XCBP $xcbp $ycbp
foreach t {D S} {
    set p [T cbp $t]
    R metal1 [expr {$xcbp+[lindex $p 0]-0.15}] [expr {$ycbp+[lindex $p 1]}] [expr {$xcbp+[lindex $p 0]+0.15}] [lindex $VRT 0]
}
set g [T cbp G]; set gx [expr {$xcbp+[lindex $g 0]}]; set gyy [expr {$ycbp+[lindex $g 1]}]
V1 $gx $gyy; M2V $gx $gyy $ybp; M2H $ybp [expr {[lindex $px 10] + 1.35}] $gx; V1 [expr {[lindex $px 10] + 1.35}] $ybp

# ---- rail straps and the well ----------------------------------------------------------------------
R metal1 [expr {$xl-0.6}] [lindex $VSS0 0] $xl [lindex $VSSB 1]     ;# VSS: bottom rail to row N
R metal1 $xr [lindex $VRC 0] [expr {$xr+0.6}] [lindex $VRT 1]      ;# VR: row P to top rail
R nwell [expr {$XML - 2.0}] [expr {$YC - 2.2}] [expr {$xcbp + [BB cbp 2] + 0.5}] [expr {[lindex $VRT 1] + 0.4}]

# ---- ports, labelled on metal in the top cell -----------------------------------------------------
proc L {name layer x y idx} { box values [q $x] [q $y] [q $x] [q $y]; label $name c $layer; port make $idx }
L VSS metal1 [expr {$XLO + 0.5}] [expr {([lindex $VSS0 0]+[lindex $VSS0 1])/2}] 2
L VR  metal1 [expr {$XLO + 0.5}] $yvr 1
L IBN metal1 0 $ybar 4
L VBP metal1 0 $ybp 3
L RING metal3 [expr {$ringx + 0.3}] [expr {$YNM + [lindex $nrow 4]*$TPM}] 5

select top cell
puts "ring_core bbox [box values]"
save ring_core
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "magic_drc_errors = $n"
if {$n > 0} { foreach e [drc listall why] { puts "  $e" } }
gds write ring_core.gds
quit -noprompt
