# vga layout: the kit's device generators, placed and wired by hand (schematic: spice/vga.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vga.tcl
# Writes build/layout/vga.gds (`make layout`).
#
# Floorplan (um, origin on the symmetry axis at the west edge; 85.6 x 91.4). The p side is drawn above the
# axis and mirrored below it for the n side, so the two halves of every stage and both DCOC loops are alike.
#   axis       vss rail (ptap, met1 2.8 wide, met2 2.9 wide) shared by both halves (2.8 mA); over it on met3
#              the three code lines vga*_b
#   main band  y 1.6..13.0: inverter rows (nfet w 2 at y 3.0, pfet w 4 at y 7.6), vdd rail at y 10.2..12.4
#              (ntap, met1 and met2 over the inverter groups, met3 2.2 wide along the band, 1.4 mA a side);
#              west to east: code inverters (p side only), input attenuator, Gm1, correction inverter,
#              TIA1, feedback 1, Gm2, TIA2, feedback 2; outp/outn leave east at y +-4.675 on met2
#   DCOC band  y 13.3..43.5: sense stacks (west), MIM integrator capacitor, xhigh-po resistor (east);
#              outer vss rail at y 43.7..45.7
# Inputs inp/inn and codes vga2..0 enter on met3 at the west edge; the vss and vdd straps (met4, 2 um) run
# north-south at the east edge, beside the outputs.
# Layers: met1 device wiring and rails, met2 drain/source stubs and stage buses, met3 the vdd rail, the code
# lines, inp/inn and qp; met4 the vertical drops, the sp bus, the MIM top plates and the straps.
# Stage nodes as extracted (signoff extract signoff/vga.toml vga, wiring capacitance a side): gp 7.2, x1 17.7,
# o1 17.0, x2 15.5, out 15.0 fF; bench vga on that extraction: stage bandwidth 3.97 / 3.17 / 5.13 GHz at
# tt / slow / fast (2.98 GHz at slow with x1 22.9 and o1 22.6 fF before the gate bridges, the drain metal at
# the gap end and the feedback bus clear of the x-side contacts).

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

# ---------------- a main inverter: nfet nf 8 w 2 at y 3.0, pfet nf 8 w 4 at y 7.6, centred on x ----------------
# Fingers 1..6 are the six units; fingers 0 and 7 are dummies with gate, drain and source on the rail.
# Strips (0..8): odd and the outer two on the rail, 2/4/6 the drain. Gates alternate top/bottom contacts
# (l 0.15 is too short for a contact on every finger); a poly bridge across the gap joins each unit's nfet
# finger to its pfet finger, so the two rows of pads facing the gap, joined by met1 plates, reach every gate
# and the outer pads need no bars. The drain strips carry met1 only at their gap end, where their vias land
# (the kit's viadrn: 30 % of the nfet's, 20 % of the pfet's), so the drain metal does not run beside the
# source metal the whole finger. Output: a met2 bar over each row's drain vias, joined by a riser east of the
# gate plates; it leaves east at any y from 3.47 to 6.13.
# in_from: "m2" (input on met2 from the west, via at (x - 2.37, yin)) or "m1" (met1 link from the west at y 2.3).
# tia 1: the gate also comes down to y 1.61 at the east end (the feedback network's x bar) and the output
# riser stands clear east of that connector.
proc inv {name x in_from {yin 4.675} {tia 0}} {
    dev sky130_fd_pr__nfet_01v8 ${name}_n $x 3.0 {w 2 l 0.15 nf 8 guard 0 viadrn -30}
    dev sky130_fd_pr__pfet_01v8 ${name}_p $x 7.6 {w 4 l 0.15 nf 8 guard 0 viadrn +20}
    for {set i 0} {$i <= 8} {incr i} { set s($i) [expr {$x + ($i - 4) * 0.48}] }
    for {set k 0} {$k < 8} {incr k} { set c($k) [expr {$x + ($k - 3.5) * 0.48}] }
    # dummy fingers: pad and both strips tied (the outer strips are drain strips to the generator, with met1
    # at the gap end only: an mcon at their rail end)
    r m1 [expr $s(0)-0.115] 1.61 [expr $s(1)+0.115] 2.37
    r mcon [expr $s(0)-0.085] 2.135 [expr $s(0)+0.085] 2.305
    r m1 [expr $s(7)-0.115] 3.9 [expr $s(8)+0.115] 4.39
    r m1 [expr $s(0)-0.115] 5.165 [expr $s(1)+0.115] 5.7
    r m1 [expr $s(7)-0.115] 9.23 [expr $s(8)+0.115] 10.035
    r mcon [expr $s(8)-0.085] 9.295 [expr $s(8)+0.085] 9.465
    # gate network: bridges (0.21 wide, 0.21 from the neighbours' pads), the gap plates, the outer pads
    # grown to met1's minimum area
    foreach k {1 2 3 4 5 6} {
        if {$k % 2} { set yb {4.4 5.5} } else { set yb {4.1 5.15} }
        r poly [expr $c($k)-0.105] [lindex $yb 0] [expr $c($k)+0.105] [lindex $yb 1]
    }
    r m1 [expr $c(1)-0.145] 4.16 [expr $c(5)+0.145] 4.6
    r m1 [expr $s(0)-0.6] 4.55 [expr {$tia ? $s(8)+0.6 : $c(6)+0.145}] 5.0
    r m1 [expr $c(2)-0.145] 4.9 [expr $c(6)+0.145] 5.395
    foreach k {2 4 6} { padfill $c($k) 1.61 1.84 }
    foreach k {1 3 5} { padfill $c($k) 9.805 10.035 }
    set ylo [expr {$in_from eq "m1" ? 2.3 : 4.55}]
    r m1 [expr $s(0)-0.6] $ylo [expr $s(0)-0.3] [expr {max(5.0, $yin+0.18)}]
    if {$in_from eq "m2"} { v1 [expr $s(0)-0.45] $yin }
    if {$tia} { r m1 [expr $s(8)+0.3] 1.61 [expr $s(8)+0.6] 5.0 }
    # sources to the rails, drains to the output bars and riser
    foreach i {1 3 5 7} {
        v1 $s($i) 2.35; r m2 [expr $s($i)-0.13] 1.35 [expr $s($i)+0.13] 2.53
        v1 $s($i) 9.25; r m2 [expr $s($i)-0.13] 9.07 [expr $s($i)+0.13] 10.3
    }
    set xo [expr {$tia ? $s(8)+0.8 : $s(8)+0.25}]
    foreach i {2 4 6} { v1 $s($i) 3.65; v1 $s($i) 5.95 }
    r m2 [expr $s(2)-0.13] 3.47 [expr $xo+0.35] 3.83
    r m2 [expr $s(2)-0.13] 5.77 [expr $xo+0.35] 6.13
    r m2 $xo 3.47 [expr $xo+0.35] 6.13
}

# ---------------- a one-unit inverter (nf 1) with its input landing on met4 west of it ----------------
# nfet at y 3.0, pfet at y 7.6; the gate plate reaches west to a via stack at (x - 0.9, yin) that takes the
# input down from met4 (or met3); drain strips (east) joined by a met2 stub. cn, cp: the share (%) of each
# drain strip under met1 (the generator's viasrc: the east strip is its source), centred on the via.
proc unit_inv {name x wn wp yin {cn 100} {cp 100}} {
    dev sky130_fd_pr__nfet_01v8 ${name}_n $x 3.0 [list w $wn l 0.15 nf 1 guard 0 viasrc $cn]
    dev sky130_fd_pr__pfet_01v8 ${name}_p $x 7.6 [list w $wp l 0.15 nf 1 guard 0 viasrc $cp]
    set ntop [expr {3.0 + $wn / 2.0}]; set pbot [expr {7.6 - $wp / 2.0}]
    r m1 [expr $x-1.2] [expr $ntop+0.16] [expr $x+0.145] [expr $pbot-0.205]
    v1 [expr $x-0.9] $yin; v2 [expr $x-0.9] $yin
    v1v [expr $x-0.22] 3.0; r m2 [expr $x-0.35] 1.35 [expr $x-0.09] 3.13
    v1v [expr $x-0.22] 7.6; r m2 [expr $x-0.35] 7.47 [expr $x-0.09] 10.3
    v1v [expr $x+0.22] 3.0; v1v [expr $x+0.22] 7.6
    r m2 [expr $x+0.09] 2.87 [expr $x+0.35] 7.73
    padfill $x [expr $ntop-$wn-0.39] [expr $ntop-$wn-0.16]
    padfill $x [expr $pbot+$wp+0.205] [expr $pbot+$wp+0.435]
}

# ---------------- a feedback network: Rf and seven 1.76 k units, three lvt switches ----------------
# Resistors stand in a row at 1.89 um pitch (Rf, Ra..Rg), bottom contacts at y 2.425..4.53 (x side); the
# switches (w 2/4/8) sit east of them with their code gates at the bottom, their output strips on the o bus.
# The o bus runs at y 5.2..5.55, 0.67 um clear of the x-side contacts; pin 1 steps it down to y 4.5..4.85
# east of the switches (the output pin and the DCOC resistor's riser).
proc fb {name xrf xin_m1 xout_end {pin 0}} {
    dev sky130_fd_pr__res_high_po_1p41 ${name}_rf $xrf 5.685 {l 2.42 guard 0}
    set xr(f) $xrf
    set i 1
    foreach u {a b c d e f2 g} { set xr($u) [expr {$xrf + $i * 1.89}]; incr i }
    dev sky130_fd_pr__res_high_po_1p41 ${name}_ru $xr(d) 7.7 {l 6.45 nx 7 guard 0}
    set xsc [expr {$xr(g) + 1.7}]; set xsb [expr {$xsc + 1.2}]; set xsa [expr {$xsb + 1.2}]
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sc $xsc 3.7 {w 2 l 0.15 nf 1 guard 0}
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sb $xsb 4.7 {w 4 l 0.15 nf 1 guard 0}
    dev sky130_fd_pr__nfet_01v8_lvt ${name}_sa $xsa 6.7 {w 8 l 0.15 nf 1 guard 0}
    padfill $xsc 4.86 5.09; padfill $xsb 6.86 7.09; padfill $xsa 10.86 11.09
    # x: met1 bar from the TIA's gate connector, up into Rf, Ra, Rb, Rd
    r m1 $xin_m1 1.61 [expr $xr(d)+0.45] 2.0
    foreach u {f a b d} { r m1 [expr $xr($u)-0.45] 1.9 [expr $xr($u)+0.45] 2.6 }
    # series links
    r m1 [expr $xr(b)-0.3] 12.5 [expr $xr(c)+0.3] 12.975
    r m1 [expr $xr(d)-0.3] 12.5 [expr $xr(e)+0.3] 12.975
    r m1 [expr $xr(e)-0.3] 2.425 [expr $xr(f2)+0.3] 2.9
    r m1 [expr $xr(f2)-0.3] 12.5 [expr $xr(g)+0.3] 12.975
    # leg ends to their switches: g (met1), bb and a (met2)
    r m1 [expr $xr(g)+0.3] 3.0 [expr $xsc-0.2] 3.4
    v1 $xr(c) 3.1; r m2 [expr $xr(c)-0.13] 2.97 [expr $xsb-0.09] 3.23; v1 [expr $xsb-0.22] 3.1
    v1 $xr(a) 11.2; r m2 [expr $xr(a)-0.13] 11.07 [expr $xsa-0.09] 11.33
    r m2 [expr $xsa-0.35] 10.27 [expr $xsa-0.09] 11.33; v1 [expr $xsa-0.22] 10.4
    # o: the TIA's output bar runs on east; Rf's top and the switches' east strips tap it
    r m2 [expr $xin_m1+0.5] 5.2 [expr $xsa+0.35] 5.55
    r m2 [expr $xrf-0.13] 5.2 [expr $xrf+0.13] 7.23; v1 $xrf 7.1
    v1 [expr $xsc+0.22] 4.35; r m2 [expr $xsc+0.09] 4.22 [expr $xsc+0.35] 5.55
    v1 [expr $xsb+0.22] 5.375
    v1 [expr $xsa+0.22] 5.375
    if {$pin} {
        r m2 [expr $xsa+0.35] 4.5 [expr $xsa+0.7] 5.55
        r m2 [expr $xsa+0.35] 4.5 $xout_end 4.85
    } else {
        r m2 [expr $xsa+0.35] 5.2 $xout_end 5.55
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
# kind n: nfet w 2, rows 3.09 apart; kind p: pfet w 4, rows 5.18 apart. Strip 0 is q, strip 4 the rail,
# strips 1..3 the series nodes, each joined over the four rows by a met2 line (vias staggered). All gates
# are s: the pads between rows are joined by met1 plates, the ends by bars, all by a connector on the west.
proc stack {name kind x y} {
    if {$kind eq "n"} {
        dev sky130_fd_pr__nfet_01v8 ${name} $x $y {w 2 l 0.15 nf 4 m 4 guard 0}
        set dy 3.09; set hw 1.0; set plo 1.16; set phi 1.39; set st 0.5
    } else {
        dev sky130_fd_pr__pfet_01v8 ${name} $x $y {w 4 l 0.15 nf 4 m 4 guard 0}
        set dy 5.18; set hw 2.0; set plo 2.205; set phi 2.435; set st 0.6
    }
    for {set rw 0} {$rw < 4} {incr rw} { set yr($rw) [expr {$y + ($rw - 1.5) * $dy}] }
    r m1 [expr $x-1.65] [expr $yr(0)-$phi] [expr $x+0.9] [expr $yr(0)-$plo]
    for {set rw 0} {$rw < 3} {incr rw} { r m1 [expr $x-1.65] [expr $yr($rw)+$plo] [expr $x+0.9] [expr $yr($rw)+$dy-$plo] }
    r m1 [expr $x-1.65] [expr $yr(3)+$plo] [expr $x+0.9] [expr $yr(3)+$phi]
    r m1 [expr $x-1.65] [expr $yr(0)-$phi] [expr $x-1.35] [expr $yr(3)+$phi]
    for {set i 0} {$i <= 4} {incr i} {
        set xs [expr {$x + ($i - 2) * 0.48}]
        r m2 [expr $xs-0.13] [expr $yr(0)-$hw+0.1] [expr $xs+0.13] [expr $yr(3)+$hw-0.1]
        for {set rw 0} {$rw < 4} {incr rw} { v1 $xs [expr {$yr($rw) + (($i % 2) ? $st : -$st)}] }
    }
}

# ================= the p side (S = 1), then its mirror (S = -1) =================
set XE 85.6                                  ;# east edge
set xA1 10.4; set xA2 12.29                  ;# input attenuator: Ri1 (inp-gp), Rm (gp-gn, on the axis)
set xG1 16.92; set xC 20.8; set xT1 24.12    ;# Gm1, correction inverter, TIA1
set xG2 50.02; set xT2 55.26                 ;# Gm2, TIA2
set xF1 28.64; set xF2 59.78                 ;# Rf of each feedback network
set xP 3.6; set yP 22.77; set xN 7.2; set yN 37.5   ;# DCOC sense stacks (p, n)
set xM 41.46; set yM 28.7                    ;# MIM pair
set xX 74.8; set yX 25.63                    ;# xhigh-po resistor

foreach S {1 -1} {
    set sfx [expr {$S > 0 ? "p" : "n"}]
    # ---- rails ----
    # vdd: met2 over the inverter groups (their pfet sources land on it), met3 along the whole band but
    # for the gap where qp drops through at x 12.4..12.8, met2 and met3 joined by via2 rows
    r m2 0 10.2 [expr $xT1+3.02] 12.4
    r m2 [expr $xG2-3.02] 10.2 [expr $xT2+3.02] 12.4
    r m3 0 10.2 12.1 12.4
    r m3 13.1 10.2 $XE 12.4
    foreach {x1 x2} [list 0 12.1 13.1 [expr $xT1+3.02] [expr $xG2-3.02] [expr $xT2+3.02]] {
        v2row $x1 $x2 10.7; v2row $x1 $x2 11.9
    }
    # nwell of each inverter group, its ntap row inset 0.25, and the met1 rail over it
    foreach {x1 x2} [list 0.3 8.7 [expr $xG1-3.02] [expr $xT1+3.02] [expr $xG2-3.02] [expr $xT2+3.02]] {
        r nwell $x1 4.9 $x2 12.9
        tap n [expr $x1+0.25] [expr $x2-0.25] 11.3
        r m1 [expr $x1+0.1] 10.2 [expr $x2-0.1] 12.4
        v1row [expr $x1+0.1] [expr $x2-0.1] 10.6; v1row [expr $x1+0.1] [expr $x2-0.1] 12.0
    }
    r m1 0 43.7 $XE 45.7; r m2 0 43.7 $XE 45.7
    tap p 0.2 [expr $XE-0.2] 44.7
    v1row 0 $XE 44.2; v1row 0 $XE 45.2

    # ---- input attenuator (Rm on the axis is drawn once, with the p side) ----
    dev sky130_fd_pr__res_high_po_1p41 ri1$sfx $xA1 4.0 {l 2.26 guard 0}
    if {$S > 0} { dev sky130_fd_pr__res_high_po_1p41 rm $xA2 0.0 {l 1.71 guard 0} }
    r m1 [expr $xA1-0.5] 2.3 [expr $xG1-1.92-0.3] 2.7
    v1 $xA1 6.5; v2 $xA1 6.5
    r m3 0 6.34 [expr $xA1+0.19] 6.66

    # ---- stage 1, correction inverter, stage 2 ----
    inv gm1$sfx $xG1 m1
    r m2 [expr $xG1+1.92] 4.5 [expr $xT1-1.92-0.32] 4.85
    unit_inv corr$sfx $xC 2 4 5.2 30 20
    inv tia1$sfx $xT1 m2 4.675 1
    fb fb1$sfx $xF1 [expr $xT1+2.22] [expr $xG2-1.92-0.32]
    inv gm2$sfx $xG2 m2 5.375                ;# its input via on the feedback's o bus (y 5.2..5.55)
    r m2 [expr $xG2+1.92] 4.5 [expr $xT2-1.92-0.32] 4.85
    inv tia2$sfx $xT2 m2 4.675 1
    fb fb2$sfx $xF2 [expr $xT2+2.22] $XE 1

    # ---- DCOC: sense stacks, MIM, xhigh-po resistor ----
    stack sn$sfx n $xN $yN
    stack sp$sfx p $xP $yP
    r m1 [expr $xP-1.65] [expr $yP+7.77+2.205] [expr $xN-1.35] [expr $yP+7.77+2.435]
    r m1 [expr $xN-1.65] [expr $yP+7.77+2.205] [expr $xN-1.35] [expr $yN-4.635-1.16]
    r nwell [expr $xP-2.8] 12.0 [expr $xP+1.6] 33.4
    tapcol n [expr $xP-2.25] 13.3 32.2
    r m1 [expr $xP-2.45] 12.3 [expr $xP-2.05] 13.5
    r m2 [expr $xP+0.83] 12.3 [expr $xP+1.09] 13.2
    tapcol p [expr $xN+1.65] 31.6 43.6
    r m2 [expr $xN+0.83] 42.9 [expr $xN+1.09] 43.8
    dev sky130_fd_pr__cap_mim_m3_1 c$sfx $xM $yM {w 25 l 28.8 nx 2 ny 1}
    r m3 [expr $xM-0.7] [expr $yM-14.46] [expr $xM+0.7] [expr $yM+14.46]
    r m4 [expr $xM-20] 13.3 [expr $xM-10] [expr $yM-14.0]
    r m4 [expr $xM+8] 13.3 [expr $xM+18] [expr $yM-14.0]
    dev sky130_fd_pr__res_xhigh_po_0p35 rx$sfx $xX $yX {l 20.78 nx 12 snake 1 guard 0}
    tapcol p [expr $xX+5.45] 14.5 37.0
    r m1 [expr $xX+5.25] 36.9 [expr $xX+5.65] 43.8
    # sp: sense gates -> met4 bus under the MIM -> MIM top plates, xhigh west end
    v123 [expr $xP-1.5] 13.3; r m3 [expr $xP-1.75] 13.05 [expr $xP-1.25] 13.55
    r m4 [expr $xP-1.665] 13.3 [expr $xX-4.435] 13.7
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
    v2 [expr $xP-0.96] 32.2; v2 [expr $xN-0.96] 32.2
    r m3 [expr $xP-1.15] 32.035 [expr $xM-27.26] 32.365
    r m3 12.4 5.035 12.8 32.365
    r m3 12.4 5.035 [expr $xC-0.9] 5.365
}

# ================= shared: code inverters, code lines, supply straps, ports =================
set S 1
set x3 [list 1.5 4.3 7.1]
foreach x $x3 nm {c2 c1 c0} yw {7.9 8.6 9.3} ya {0.7 0.0 -0.7} {
    unit_inv $nm $x 0.42 0.84 5.0
    v3 [expr $x-0.9] 5.0; r m3 [expr $x-1.15] 4.75 [expr $x-0.65] 5.25
    r m4 [expr $x-1.065] 4.835 [expr $x-0.735] $yw; v3 [expr $x-0.9] $yw
    r m3 0 [expr $yw-0.16] [expr $x-0.69] [expr $yw+0.16]
    r m2 [expr $x+0.09] 5.31 [expr $x+1.04] 5.69; v23 [expr $x+0.9] 5.5
    r m4 [expr $x+0.735] [expr $ya-0.165] [expr $x+1.065] 5.665; v3 [expr $x+0.9] $ya
    r m3 [expr $x+0.69] [expr $ya-0.16] [expr $xF2+7*1.89+1.7+2.4+0.3] [expr $ya+0.16]
}
# axis vss rail: met2 across (clear of the gate bars at |y| >= 1.61), met1 and ptap where the attenuator
# leaves room
r m2 0 -1.45 $XE 1.45
foreach {x1 x2} [list 0.2 9.5 13.5 [expr $XE-0.2]] {
    r m1 $x1 -1.4 $x2 1.4
    tap p $x1 $x2 0.0
    v1row $x1 $x2 0.9; v1row $x1 $x2 -0.9
}
# vss strap (met4, 2 um) joining the axis and both outer rails through via arrays on met3 plates; vdd strap
# (met4, 2 um) joining both vdd rails' met3. Each strap carries the block's 2.8 mA.
r m4 80.9 -45.7 82.9 45.7
r m4 83.3 -12.4 85.3 12.4
foreach {y1 y2} {-45.45 -43.95 -1.2 1.2 43.95 45.45} {
    r m3 80.9 $y1 82.9 $y2
    for {set x 81.3} {$x < 82.6} {set x [expr $x+0.6]} {
        for {set y [expr $y1+0.3]} {$y < $y2-0.25} {set y [expr $y+0.6]} { v2 $x $y; v3 $x $y }
    }
}
foreach y {10.5 11.1 11.7 -10.5 -11.1 -11.7} { foreach x {83.7 84.3 84.9} { v3 $x $y } }

pin inp m3 0 6.34 0.6 6.66
pin inn m3 0 -6.66 0.6 -6.34
pin outp m2 [expr $XE-0.6] 4.5 $XE 4.85
pin outn m2 [expr $XE-0.6] -4.85 $XE -4.5
pin vga2 m3 0 7.74 0.6 8.06
pin vga1 m3 0 8.44 0.6 8.76
pin vga0 m3 0 9.14 0.6 9.46
pin vdd m4 83.3 11.0 85.3 12.0
pin vss m4 80.9 44.2 82.9 45.2

select top cell
puts "vga: bounding box [box values] um"
gds write build/layout/vga.gds
quit -noprompt
