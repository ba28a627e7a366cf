# vga layout: the kit's device generators, placed and wired by hand (schematic: spice/vga.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vga.tcl
# Writes build/layout/vga.gds (`make layout`).
#
# Floorplan (um, origin on the symmetry axis at the west edge; 102.1 x 91.4 = 9332 um2, the first cut 85.6 x 91.4).
# The p side is drawn above the axis and mirrored below it for the n side, so the two halves of every stage and
# both DCOC loops are alike.
#   axis       vss rail (ptap, met1 2.0 wide, met2 2.2 wide) shared by both halves; over it on met3 the three
#              code lines vga*_b
#   main band  y 1.6..13.0: inverter rows (nfet_01v8_lvt w 2 at y 3.0, pfet_01v8_lvt w 4 l 0.35 at y 7.6; Gm
#              8 units, TIA 16), vreg rail at y 10.2..12.4 (ntap, met1 and met2 over the inverter groups, met3
#              2.2 wide along the band); west to east: code inverters (p side only, in their own vdd well
#              with the vdd strip at y 8.95..9.45), input attenuator, Gm1, correction inverter, TIA1,
#              feedback 1, Gm2, TIA2, feedback 2; outp/outn leave east at y +-4.675 on met2
#   DCOC band  y 13.3..43.5: sense stacks (west), MIM integrator capacitor with the vreg decoupling under it
#              (25 nfet w 5 l 5 a side, in rows of two or three pieces between ptap segments), xhigh-po
#              resistor (east); outer vss rail at y 43.7..45.7
# Inputs inp/inn and codes vga2..0 enter on met3 at the west edge, vdd on met1 there; the vss and vreg straps
# (met4, 2 um) run north-south at the east edge, beside the outputs.
# Layers: met1 device wiring and rails, met2 drain/source stubs and stage links, met3 the vreg rail, the
# feedback o buses, the code lines, inp/inn and qp; met4 the vertical drops, the sp bus, the MIM top plates
# and the straps.
# Stage nodes as extracted (signoff extract signoff/vga.toml vga, wiring capacitance a side), this drawing
# against the first cut: gp 8.3 (7.2), x1 24.7 (17.7), o1 24.8 (17.0), x2 22.7 (15.5), out 21.4 (15.0) fF.
# About 11 fF of each TIA node and 6 fF of each Gm node is the inverter's own (strips, pads, poly bar, gap
# plate and bars of a 16- or 8-finger row, extracted alone); the drawn junctions are smaller than the
# schematic's (x1: 3.8 + 7.0 um2 against 5.2 + 10.4).

set S 1                      ;# +1 draws the p side, -1 its mirror image (the n side)
file mkdir build/layout
load vga -silent
units microns
box values 0 0 0 0

# ---------------- helpers: paint in the half's frame (y mirrored when S = -1) ----------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    global S
    set ya [expr {$S * $y1}]; set yb [expr {$S * $y2}]
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($ya,$yb)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($ya,$yb)}]]
    paint $layer
}
# vias centred at (x, y) with the metal around them as Magic's sky130 contacts need it
proc v1 {x y} { r via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
                r m1 [expr $x-0.18] [expr $y-0.13] [expr $x+0.18] [expr $y+0.13]
                r m2 [expr $x-0.13] [expr $y-0.18] [expr $x+0.13] [expr $y+0.18] }
# the same with the met1 and met2 overhang along y only, for strips 0.44 apart (one-finger devices)
proc v1v {x y} { r via1 [expr $x-0.13] [expr $y-0.13] [expr $x+0.13] [expr $y+0.13]
                 r m1 [expr $x-0.13] [expr $y-0.18] [expr $x+0.13] [expr $y+0.18]
                 r m2 [expr $x-0.13] [expr $y-0.18] [expr $x+0.13] [expr $y+0.18] }
proc v2 {x y} { r via2 [expr $x-0.14] [expr $y-0.14] [expr $x+0.14] [expr $y+0.14]
                r m2 [expr $x-0.14] [expr $y-0.19] [expr $x+0.14] [expr $y+0.19]
                r m3 [expr $x-0.19] [expr $y-0.165] [expr $x+0.19] [expr $y+0.165] }
proc v3 {x y} { r via3 [expr $x-0.16] [expr $y-0.16] [expr $x+0.16] [expr $y+0.16]
                r m3 [expr $x-0.21] [expr $y-0.16] [expr $x+0.21] [expr $y+0.16]
                r m4 [expr $x-0.165] [expr $y-0.165] [expr $x+0.165] [expr $y+0.165] }
# a met2-to-met4 stack, its met3 grown to the minimum area
proc v23 {x y} { v2 $x $y; v3 $x $y; r m3 [expr $x-0.25] [expr $y-0.25] [expr $x+0.25] [expr $y+0.25] }
proc v123 {x y} { v1 $x $y; v23 $x $y }
# a gate pad that nothing else joins, grown to met1's minimum area
proc padfill {x ylo yhi} { r m1 [expr $x-0.2] $ylo [expr $x+0.2] $yhi }
# a generated device centred at (x, y) of the half's frame, flipped in the mirrored half
proc dev {gen inst x y plist} {
    global S
    set p [sky130::${gen}_defaults]
    foreach {k v} $plist { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$p
    select cell $inst
    if {$S < 0} { upsidedown }
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$S * $y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move to [g [expr {[lindex $b 0] + $dx}]] [g [expr {[lindex $b 1] + $dy}]]
    select clear
}
# tap rows: ptap (vss) or ntap (vdd) diffusion with contacts, li and met1, from x1 to x2 about yc
proc tap {kind x1 x2 yc {h 0.5}} {
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    set hh [expr {$h / 2.0}]
    r $d $x1 [expr $yc-$hh] $x2 [expr $yc+$hh]
    r $c [expr $x1+0.13] [expr $yc-0.085] [expr $x2-0.13] [expr $yc+0.085]
    r li [expr $x1+0.05] [expr $yc-0.12] [expr $x2-0.05] [expr $yc+0.12]
    r mcon [expr $x1+0.2] [expr $yc-0.085] [expr $x2-0.2] [expr $yc+0.085]
}
# the same, running up the y direction (a tap column)
proc tapcol {kind xc y1 y2} {
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    r $d [expr $xc-0.2] $y1 [expr $xc+0.2] $y2
    r $c [expr $xc-0.085] [expr $y1+0.13] [expr $xc+0.085] [expr $y2-0.13]
    r li [expr $xc-0.12] [expr $y1+0.05] [expr $xc+0.12] [expr $y2-0.05]
    r mcon [expr $xc-0.085] [expr $y1+0.2] [expr $xc+0.085] [expr $y2-0.2]
    r m1 [expr $xc-0.2] [expr $y1+0.1] [expr $xc+0.2] [expr $y2-0.1]
}
proc v1row {x1 x2 y} { for {set x [expr $x1+0.3]} {$x < $x2-0.3} {set x [expr $x+0.6]} { v1 $x $y } }
proc v2row {x1 x2 y} { for {set x [expr $x1+0.3]} {$x < $x2-0.3} {set x [expr $x+0.7]} { v2 $x $y } }
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------- a main inverter: nu units, nfet_01v8_lvt nf nu w 2 at y 3.0, pfet_01v8_lvt nf nu w 4 l 0.35 at y 7.6 ----------------
# No dummies: the generator's even strips (the two outer ones among them) are the drain, the odd ones the source.
# The nfet (pitch 0.48) gets gate pads on alternate sides; a poly bar along its gap-side pad row joins the far-side
# fingers to it, so the far pads only need growing to met1's minimum area. The pfet (pitch 0.64) has a pad on every
# finger, on the gap side. One met1 plate across the gap joins both pad rows. Drain strips carry met1 at their gap
# end only (the kit's viadrn: 30 % of the nfet's, 20 % of the pfet's), where their vias land on a met2 bar a row;
# the bars join in a riser east of the pfet. Sources drop to the axis vss rail and rise to the vreg rail on met2.
# in_from: "m2" (input on met2 from the west, via at (xp0 - 0.45, yin)) or "m1" (met1 link from the west at y 2.3).
# tia 1: the gate also comes down to y 1.61 east of the pfet (the feedback network's x bar) and the output riser
# stands clear east of that connector.
proc inv {name x nu in_from {yin 4.675} {tia 0}} {
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_n $x 3.0 [list w 2 l 0.15 nf $nu guard 0 viadrn -30 viasrc 30]
    dev sky130_fd_pr__pfet_01v8_lvt ${name}_p $x 7.5025 [list w 4 l 0.35 nf $nu guard 0 viadrn +20 viasrc -20 topc 0 botc 1]
    set h [expr {$nu / 2.0}]
    for {set i 0} {$i <= $nu} {incr i} {
        set sn($i) [expr {$x + ($i - $h) * 0.48}]; set sp($i) [expr {$x + ($i - $h) * 0.64}]
    }
    for {set k 0} {$k < $nu} {incr k} {
        set cn($k) [expr {$x + ($k + 0.5 - $h) * 0.48}]; set cp($k) [expr {$x + ($k + 0.5 - $h) * 0.64}]
    }
    set xw [expr {$sp(0) - 0.6}]; set xe [expr {$sp($nu) + 0.6}]
    # gate: poly bar over the nfet's gap-side pads, far pads filled, the gap plate, the west connector
    r poly [expr $cn(0)-0.075] 4.11 [expr $cn([expr $nu-1])+0.165] 4.44
    for {set k 0} {$k < $nu} {incr k 2} { padfill $cn($k) 1.61 1.84 }
    r m1 $xw 4.16 [expr {$tia ? $xe : $cp([expr $nu-1])+0.155}] 5.395
    set ylo [expr {$in_from eq "m1" ? 2.3 : 4.16}]
    r m1 $xw $ylo [expr $xw+0.3] [expr {max(5.395, $yin+0.18)}]
    if {$in_from ne "m1"} { v1 [expr $xw+0.15] $yin }
    if {$in_from eq "m3"} { v2 [expr $xw+0.15] $yin }
    if {$tia} { r m1 [expr $xe-0.3] 1.61 $xe 5.395 }
    # sources to the rails, drains to the output bars and riser
    for {set i 1} {$i < $nu} {incr i 2} {
        v1 $sn($i) 3.0; r m2 [expr $sn($i)-0.13] 1.0 [expr $sn($i)+0.13] 3.18
        v1 $sp($i) 9.25; r m2 [expr $sp($i)-0.13] 9.07 [expr $sp($i)+0.13] 10.3
    }
    set xo [expr {$tia ? $xe+0.2 : $sp($nu)+0.25}]
    for {set i 0} {$i <= $nu} {incr i 2} { v1 $sn($i) 3.65; v1 $sp($i) 5.95 }
    r m2 [expr $sn(0)-0.13] 3.47 [expr $xo+0.35] 3.83
    r m2 [expr $sp(0)-0.13] 5.77 [expr $xo+0.35] 6.13
    r m2 $xo 3.47 [expr $xo+0.35] 6.13
}

# ---------------- a one-unit inverter (nf 1) with its input landing on met4 west of it ----------------
# nfet at y 3.0, pfet at y 7.6; the gate plate reaches west to a via stack at (x - 0.9, yin) that takes the
# input down from met4 (or met3); drain strips (east) joined by a met2 stub. cn, cp: the share (%) of each
# drain strip under met1 (the generator's viasrc: the east strip is its source), centred on the via.
# lvt 1: the vreg unit (nfet_01v8_lvt, pfet_01v8_lvt l 0.35, its strips 0.32 off centre); ytop: where the
# pfet's source stub ends (the vreg rail's met2, or the code inverters' vdd strip with a via at ytop - 0.2).
proc unit_inv {name x wn wp yin {cn 100} {cp 100} {lvt 0} {ytop 10.3}} {
    if {$lvt} {
        set gn sky130_fd_pr__nfet_01v8_lvt; set gp sky130_fd_pr__pfet_01v8_lvt; set lp 0.35; set dp 0.32
    } else {
        set gn sky130_fd_pr__nfet_01v8; set gp sky130_fd_pr__pfet_01v8; set lp 0.15; set dp 0.22
    }
    dev $gn ${name}_n $x 3.0 [list w $wn l 0.15 nf 1 guard 0 viasrc $cn]
    dev $gp ${name}_p $x 7.6 [list w $wp l $lp nf 1 guard 0 viasrc $cp]
    set ntop [expr {3.0 + $wn / 2.0}]; set pbot [expr {7.6 - $wp / 2.0}]
    r m1 [expr $x-1.2] [expr $ntop+0.16] [expr $x+0.145] [expr $pbot-0.205]
    v1 [expr $x-0.9] $yin; v2 [expr $x-0.9] $yin
    v1v [expr $x-0.22] 3.0; r m2 [expr $x-0.35] 1.0 [expr $x-0.09] 3.13
    v1v [expr $x-$dp] 7.6; r m2 [expr $x-$dp-0.13] 7.47 [expr $x-$dp+0.13] $ytop
    if {$ytop < 10.0} { v1 [expr $x-$dp] [expr $ytop-0.2] }
    v1v [expr $x+0.22] 3.0; v1v [expr $x+$dp] 7.6
    r m2 [expr $x+0.09] 2.87 [expr $x+$dp+0.13] 7.73
    padfill $x [expr $ntop-$wn-0.39] [expr $ntop-$wn-0.16]
    padfill $x [expr $pbot+$wp+0.205] [expr $pbot+$wp+0.435]
}

# ---------------- a feedback network: Rf and seven units, three lvt switches ----------------
# Resistors stand in a row at 1.89 um pitch (Rf, Ra..Rg), their bodies from y 4.475 up (lrf, lu), bottom heads at
# y 2.425..4.475 (x side); the switches (w 2/4/8) sit east of them with their code gates at the bottom, their
# output strips on the o bus. The o bus runs at y 5.2..5.55, 0.67 um clear of the x-side contacts; pin 1 steps it
# down to y 4.5..4.85 east of the switches (the output pin and the DCOC resistor's riser).
proc fb {name xrf lrf lu xin_m1 xout_end {pin 0}} {
    set yb 4.475; set yt [expr {$yb + $lu}]; set ytf [expr {$yb + $lrf}]
    dev sky130_fd_pr__res_high_po_1p41 ${name}_rf $xrf [expr {$yb + $lrf / 2.0}] [list l $lrf guard 0]
    set xr(f) $xrf
    set i 1
    foreach u {a b c d e f2 g} { set xr($u) [expr {$xrf + $i * 1.89}]; incr i }
    dev sky130_fd_pr__res_high_po_1p41 ${name}_ru $xr(d) [expr {$yb + $lu / 2.0}] [list l $lu nx 7 guard 0]
    set xsc [expr {$xr(g) + 1.7}]; set xsb [expr {$xsc + 1.2}]; set xsa [expr {$xsb + 1.2}]
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sc $xsc 3.7 {w 2 l 0.15 nf 1 guard 0}
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sb $xsb 4.7 {w 4 l 0.15 nf 1 guard 0}
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sa $xsa 6.7 {w 8 l 0.15 nf 1 guard 0}
    padfill $xsc 4.86 5.09; padfill $xsb 6.86 7.09; padfill $xsa 10.86 11.09
    # x: met1 bar from the TIA's gate connector, up into Rf, Ra, Rb, Rd
    r m1 $xin_m1 1.61 [expr $xr(d)+0.45] 2.0
    foreach u {f a b d} { r m1 [expr $xr($u)-0.45] 1.9 [expr $xr($u)+0.45] 2.6 }
    # series links
    r m1 [expr $xr(b)-0.3] [expr $yt+1.575] [expr $xr(c)+0.3] [expr $yt+2.05]
    r m1 [expr $xr(d)-0.3] [expr $yt+1.575] [expr $xr(e)+0.3] [expr $yt+2.05]
    r m1 [expr $xr(e)-0.3] 2.425 [expr $xr(f2)+0.3] 2.9
    r m1 [expr $xr(f2)-0.3] [expr $yt+1.575] [expr $xr(g)+0.3] [expr $yt+2.05]
    # leg ends to their switches: g (met1), bb and a (met2)
    r m1 [expr $xr(g)+0.3] 3.0 [expr $xsc-0.2] 3.4
    v1 $xr(c) 3.25; v2 $xr(c) 3.25; r m3 [expr $xr(c)-0.19] 3.085 [expr $xsb-0.03] 3.415
    v1 [expr $xsb-0.22] 3.25; v2 [expr $xsb-0.22] 3.25
    v1 $xr(a) [expr $yt+0.275]; r m2 [expr $xr(a)-0.13] [expr $yt+0.145] [expr $xsa-0.09] [expr $yt+0.405]
    v1 [expr $xsa-0.22] [expr $yt+0.275]
    # o: the TIA's output bar runs on east; Rf's top and the switches' east strips tap it
    r m3 [expr $xin_m1+0.5] 5.21 [expr $xsa+0.41] 5.54; v2 [expr $xin_m1+0.675] 5.375
    r m2 [expr $xrf-0.13] 5.2 [expr $xrf+0.13] [expr $ytf+0.335]; v1 $xrf [expr $ytf+0.205]; v2 $xrf 5.375
    v1 [expr $xsc+0.22] 4.35; r m2 [expr $xsc+0.09] 4.22 [expr $xsc+0.35] 5.55; v2 [expr $xsc+0.22] 5.375
    v1 [expr $xsb+0.22] 5.375; v2 [expr $xsb+0.22] 5.375
    v1 [expr $xsa+0.22] 5.375; v2 [expr $xsa+0.22] 5.375
    if {$pin} {
        r m2 [expr $xsa+0.35] 4.5 [expr $xsa+0.7] 5.55
        r m2 [expr $xsa+0.35] 4.5 $xout_end 4.85
    } else {
        r m3 [expr $xsa+0.03] 5.21 $xout_end 5.54
    }
    # code gates: stacks on the bottom pads, dropped from the axis code lines on met4
    # (the lines lie at global y -0.7 vga0_b, 0 vga1_b, +0.7 vga2_b, the same for both halves)
    global S
    foreach xs [list $xsc $xsb $xsa] yg {-0.7 0.0 0.7} {
        set yl [expr {$S * $yg}]
        v123 $xs 2.42; r m4 [expr $xs-0.165] [expr $yl-0.165] [expr $xs+0.165] 2.585; v3 $xs $yl
    }
    return [list $xsc $xsb $xsa]
}

# ---------------- a DCOC sense stack: 4 in series (fingers) x 4 in parallel (rows) ----------------
# kind n: nfet_01v8_lvt w 2, rows 3.09 apart, strips 0.48 apart; kind p: pfet_01v8_lvt w 4 l 0.35, rows 5.18
# apart, strips 0.64 apart. Strip 0 is q, strip 4 the rail, strips 1..3 the series nodes, each joined over the
# four rows by a met2 line (vias staggered). All gates are s: the pads between rows are joined by met1 plates,
# the ends by bars, all by a connector on the west.
proc stack {name kind x y} {
    if {$kind eq "n"} {
        dev sky130_fd_pr__nfet_01v8_lvt ${name} $x $y {w 2 l 0.15 nf 4 m 4 guard 0}
        set dy 3.09; set hw 1.0; set plo 1.16; set phi 1.39; set st 0.5; set pt 0.48; set xc -1.65; set xpe 0.9
    } else {
        dev sky130_fd_pr__pfet_01v8_lvt ${name} $x $y {w 4 l 0.35 nf 4 m 4 guard 0}
        set dy 5.18; set hw 2.0; set plo 2.205; set phi 2.435; set st 0.6; set pt 0.64; set xc -1.95; set xpe 1.2
    }
    set xw [expr {$x + $xc}]; set xe [expr {$x + $xpe}]
    for {set rw 0} {$rw < 4} {incr rw} { set yr($rw) [expr {$y + ($rw - 1.5) * $dy}] }
    r m1 $xw [expr $yr(0)-$phi] $xe [expr $yr(0)-$plo]
    for {set rw 0} {$rw < 3} {incr rw} { r m1 $xw [expr $yr($rw)+$plo] $xe [expr $yr($rw)+$dy-$plo] }
    r m1 $xw [expr $yr(3)+$plo] $xe [expr $yr(3)+$phi]
    r m1 $xw [expr $yr(0)-$phi] [expr $xw+0.3] [expr $yr(3)+$phi]
    for {set i 0} {$i <= 4} {incr i} {
        set xs [expr {$x + ($i - 2) * $pt}]
        r m2 [expr $xs-0.13] [expr $yr(0)-$hw+0.1] [expr $xs+0.13] [expr $yr(3)+$hw-0.1]
        for {set rw 0} {$rw < 4} {incr rw} { v1 $xs [expr {$yr($rw) + (($i % 2) ? $st : -$st)}] }
    }
}

# ---------------- the vreg decoupling: nfet_01v8 w 5 l 5 (gate vreg; drain, source, body vss) ----------------
# Rows left-aligned at x0 (row centre yc, then the fingers of each piece); a ptap segment before, between and
# after the pieces keeps every diffusion within reach of a tap. Gate pads joined by met1 bars to a met1 column
# west of the rows that drops to the vreg rail; strips and taps joined by a met2 bar a row to a met2 column east
# of the rows that rises to the outer vss rail.
proc decap {name x0 rows} {
    set xv [expr {$x0 + 51.5}]
    set i 0
    foreach {yc pieces} $rows {
        set xt [expr {$x0 + 0.2}]
        set xs [list $xt]
        foreach nf $pieces {
            set w [expr {$nf * 5.29 + 0.54}]; set xl [expr {$xt + 0.5}]
            dev sky130_fd_pr__nfet_01v8 ${name}$i [expr {$xl + $w / 2.0}] $yc [list w 5 l 5 nf $nf guard 0]
            for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$xl + 0.27 + $k * 5.29}] }
            set xt [expr {$xl + $w + 0.5}]; lappend xs $xt
            incr i
        }
        foreach x $xs { v1 $x $yc }
        set xt0 [expr {$x0 + 0.2}]
        tapcol p $xt0 [expr $yc-2.5] [expr $yc+2.5]
        set xt $xt0
        foreach nf $pieces {
            set xt [expr {$xt + 0.5 + $nf * 5.29 + 0.54 + 0.5}]
            tapcol p $xt [expr $yc-2.5] [expr $yc+2.5]
        }
        r m1 [expr $x0-0.6] [expr $yc+2.66] [expr $xt-0.935] [expr $yc+2.89]
        r m1 [expr $x0-0.6] [expr $yc-2.89] [expr $xt-0.935] [expr $yc-2.66]
        r m2 [expr $x0+0.07] [expr $yc-0.18] [expr $xv+0.2] [expr $yc+0.18]
    }
    r m1 [expr $x0-0.6] 12.3 [expr $x0-0.2] [expr [lindex $rows 0]+2.89]
    r m2 [expr $xv-0.2] [expr [lindex $rows end-1]-0.18] [expr $xv+0.2] 43.8
}

# ================= the p side (S = 1), then its mirror (S = -1) =================
set xA1 10.4; set xA2 12.29                  ;# input attenuator: Ri1 (inp-gp), Rm (gp-gn, on the axis)
set xG1 17.8                                 ;# Gm1 (8 units)
set xC [expr {$xG1 + 4.5}]                   ;# correction inverter
set xT1 [expr {$xC + 6.4}]                   ;# TIA1 (16 units)
set xF1 [expr {$xT1 + 7.72}]                 ;# Rf of feedback 1
set xG2 [expr {$xF1 + 21.23}]                ;# Gm2
set xT2 [expr {$xG2 + $xT1 - $xG1}]          ;# TIA2
set xF2 [expr {$xT2 + 7.72}]                 ;# Rf of feedback 2
set XE [expr {$xF2 + 25.83}]                 ;# east edge
set xP 3.6; set yP 22.77; set xN 7.2; set yN 37.5   ;# DCOC sense stacks (p, n)
set xM 41.46; set yM 28.7                    ;# MIM pair
set xX [expr {$XE - 10.8}]; set yX 25.63     ;# xhigh-po resistor
set xD 18.0                                  ;# vreg decoupling, under the MIM pair

foreach S {1 -1} {
    set sfx [expr {$S > 0 ? "p" : "n"}]
    # ---- rails ----
    # vreg: met2 over the inverter groups (their pfet sources land on it) and the west end (the p sense stack),
    # met3 along the whole band but for the gap where qp drops through at x 12.4..12.8, met2 and met3 joined
    # by via2 rows
    set g1a [expr $xG1-3.05]; set g1b [expr $xT1+5.8]; set g2a [expr $xG2-3.05]; set g2b [expr $xT2+5.8]
    r m2 0 10.2 $g1b 12.4
    r m2 $g2a 10.2 $g2b 12.4
    r m3 0 10.2 12.1 12.4
    r m3 13.1 10.2 $XE 12.4
    foreach {x1 x2} [list 0 12.1 13.1 $g1b $g2a $g2b] { v2row $x1 $x2 10.7; v2row $x1 $x2 11.9 }
    # nwell of each inverter group, its ntap row inset 0.25, and the met1 rail over it
    foreach {x1 x2} [list $g1a $g1b $g2a $g2b] {
        r nwell $x1 4.9 $x2 12.9
        tap n [expr $x1+0.25] [expr $x2-0.25] 11.3
        r m1 [expr $x1+0.1] 10.2 [expr $x2-0.1] 12.4
        v1row [expr $x1+0.1] [expr $x2-0.1] 10.6; v1row [expr $x1+0.1] [expr $x2-0.1] 12.0
    }
    r m1 0.4 10.2 8.6 12.4
    v1row 0.4 8.6 10.6; v1row 0.4 8.6 12.0
    r m1 0 43.7 $XE 45.7; r m2 0 43.7 $XE 45.7
    tap p 0.2 [expr $XE-0.2] 44.7
    v1row 0 $XE 44.2; v1row 0 $XE 45.2

    # ---- input attenuator (Rm on the axis is drawn once, with the p side) ----
    dev sky130_fd_pr__res_high_po_1p41 ri1$sfx $xA1 4.0 {l 2.26 guard 0}
    if {$S > 0} { dev sky130_fd_pr__res_high_po_1p41 rm $xA2 0.0 {l 1.71 guard 0} }
    r m1 [expr $xA1-0.5] 2.3 [expr $xG1-2.86] 2.7
    v1 $xA1 6.5; v2 $xA1 6.5
    r m3 0 6.34 [expr $xA1+0.19] 6.66

    # ---- stage 1, correction inverter, stage 2 ----
    inv gm1$sfx $xG1 8 m1
    r m2 [expr $xG1+2.56] 4.5 [expr $xT1-5.44] 4.85
    unit_inv corr$sfx $xC 2 4 5.2 30 20 1
    inv tia1$sfx $xT1 16 m2 4.675 1
    fb fb1$sfx $xF1 1.88 3.75 [expr $xT1+5.42] [expr $xG2-2.88]
    inv gm2$sfx $xG2 8 m3 5.375                ;# its input via on the feedback's o bus (met3, y 5.21..5.54)
    r m2 [expr $xG2+2.56] 4.5 [expr $xT2-5.44] 4.85
    inv tia2$sfx $xT2 16 m2 4.675 1
    fb fb2$sfx $xF2 2.51 5.05 [expr $xT2+5.42] $XE 1

    # ---- DCOC: sense stacks, MIM, xhigh-po resistor ----
    stack sn$sfx n $xN $yN
    stack sp$sfx p $xP $yP
    r m1 [expr $xP-1.95] [expr $yP+7.77+2.205] [expr $xN-1.35] [expr $yP+7.77+2.435]
    r m1 [expr $xN-1.65] [expr $yP+7.77+2.205] [expr $xN-1.35] [expr $yN-4.635-1.16]
    r nwell [expr $xP-3.2] 12.0 [expr $xP+1.9] 33.4
    tapcol n [expr $xP-2.7] 13.3 32.2
    r m1 [expr $xP-2.9] 12.3 [expr $xP-2.5] 13.5
    r m2 [expr $xP+1.15] 12.3 [expr $xP+1.41] 13.2
    tapcol p [expr $xN+1.65] 31.6 43.6
    r m2 [expr $xN+0.83] 42.9 [expr $xN+1.09] 43.8
    dev sky130_fd_pr__cap_mim_m3_1 c$sfx $xM $yM {w 25 l 28.8 nx 2 ny 1}
    r m3 [expr $xM-0.7] [expr $yM-14.46] [expr $xM+0.7] [expr $yM+14.46]
    r m4 [expr $xM-20] 13.3 [expr $xM-10] [expr $yM-14.0]
    r m4 [expr $xM+8] 13.3 [expr $xM+18] [expr $yM-14.0]
    dev sky130_fd_pr__res_xhigh_po_0p35 rx$sfx $xX $yX {l 20.78 nx 12 snake 1 guard 0}
    tapcol p [expr $xX+5.45] 14.5 37.0
    r m1 [expr $xX+5.25] 36.9 [expr $xX+5.65] 43.8
    decap mcv$sfx $xD {40.4 {5 4} 33.8 {4 4} 27.2 {4 4}}
    # sp: sense gates -> met4 bus under the MIM -> MIM top plates, xhigh west end
    v123 [expr $xP-1.8] 13.3; r m3 [expr $xP-2.05] 13.05 [expr $xP-1.55] 13.55
    r m4 [expr $xP-1.965] 13.3 [expr $xX-4.435] 13.7
    foreach xe [list [expr $xX-4.565] [expr $xX+4.565]] {
        r li [expr $xe-0.175] 13.9 [expr $xe+0.175] 16.06
        r mcon [expr $xe-0.085] 15.2 [expr $xe+0.085] 15.37
        r m1 [expr $xe-0.235] 14.3 [expr $xe+0.235] 15.45
        v1 $xe 14.55
    }
    v23 [expr $xX-4.565] 14.55
    r m4 [expr $xX-4.73] 13.3 [expr $xX-4.4] 14.715
    # outp/outn: riser from the output bus to the xhigh east end
    r m2 [expr $xX+4.435] 4.5 [expr $xX+4.695] 14.73
    # qp: sense outputs -> MIM bottom plates, down to the correction inverter's gate
    v2 [expr $xP-1.28] 32.2; v2 [expr $xN-0.96] 32.2
    r m3 [expr $xP-1.47] 32.035 [expr $xM-27.26] 32.365
    r m3 12.4 9.4 12.8 32.365
    r m3 12.4 9.4 [expr $xC-0.735] 9.73
    r m3 [expr $xC-1.065] 5.035 [expr $xC-0.735] 9.73
}

# ================= shared: code inverters and their vdd, code lines, supply straps, ports =================
# The code inverters are the only devices on vdd: their own nwell (p side, west end, clear of the p sense stack's
# vreg well), an ntap row at y 9.2 under a met1 strip that is the vdd pin.
set S 1
r nwell 0.3 4.9 8.7 9.9
tap n 0.55 8.45 9.2
r m1 0 8.95 8.7 9.45
set x3 [list 1.5 4.3 7.1]
foreach x $x3 nm {c2 c1 c0} yw {7.9 8.6 9.3} ya {0.7 0.0 -0.7} {
    unit_inv $nm $x 0.42 0.84 5.0 100 100 0 9.4
    v3 [expr $x-0.9] 5.0; r m3 [expr $x-1.15] 4.75 [expr $x-0.65] 5.25
    r m4 [expr $x-1.065] 4.835 [expr $x-0.735] $yw; v3 [expr $x-0.9] $yw
    r m3 0 [expr $yw-0.16] [expr $x-0.69] [expr $yw+0.16]
    r m2 [expr $x+0.09] 5.31 [expr $x+1.04] 5.69; v23 [expr $x+0.9] 5.5
    r m4 [expr $x+0.735] [expr $ya-0.165] [expr $x+1.065] 5.665; v3 [expr $x+0.9] $ya
    r m3 [expr $x+0.69] [expr $ya-0.16] [expr $xF2+7*1.89+1.7+2.4+0.3] [expr $ya+0.16]
}
# axis vss rail: met2 across (clear of the gate bars at |y| >= 1.61), met1 and ptap where the attenuator
# leaves room
r m2 0 -1.1 $XE 1.1
foreach {x1 x2} [list 0.2 9.5 13.5 [expr $XE-0.2]] {
    r m1 $x1 -1.0 $x2 1.0
    tap p $x1 $x2 0.0
    v1row $x1 $x2 0.6; v1row $x1 $x2 -0.6
}
# vss strap (met4, 2 um) joining the axis and both outer rails through via arrays on met3 plates; vreg strap
# (met4, 2 um) joining both vreg rails' met3.
set xs1 [expr $XE-4.7]; set xs2 [expr $XE-2.3]
r m4 $xs1 -45.7 [expr $xs1+2.0] 45.7
r m4 $xs2 -12.4 [expr $xs2+2.0] 12.4
foreach {y1 y2} {-45.45 -43.95 -1.2 1.2 43.95 45.45} {
    r m3 $xs1 $y1 [expr $xs1+2.0] $y2
    for {set x [expr $xs1+0.4]} {$x < $xs1+1.7} {set x [expr $x+0.6]} {
        for {set y [expr $y1+0.3]} {$y < $y2-0.25} {set y [expr $y+0.6]} { v2 $x $y; v3 $x $y }
    }
}
foreach y {10.5 11.1 11.7 -10.5 -11.1 -11.7} { foreach dx {0.4 1.0 1.6} { v3 [expr $xs2+$dx] $y } }

pin inp m3 0 6.34 0.6 6.66
pin inn m3 0 -6.66 0.6 -6.34
pin outp m2 [expr $XE-0.6] 4.5 $XE 4.85
pin outn m2 [expr $XE-0.6] -4.85 $XE -4.5
pin vga2 m3 0 7.74 0.6 8.06
pin vga1 m3 0 8.44 0.6 8.76
pin vga0 m3 0 9.14 0.6 9.46
pin vdd m1 0 8.95 0.6 9.45
pin vreg m4 $xs2 11.0 [expr $xs2+2.0] 12.0
pin vss m4 $xs1 44.2 [expr $xs1+2.0] 45.2

select top cell
puts "vga: bounding box [box values] um"
gds write build/layout/vga.gds
quit -noprompt
