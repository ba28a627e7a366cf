* frontend: CTLE output CM against vtrip, CTLE peaking, and CTLE + VGA boost at 1 GHz over 10 MHz, from the termination
* rx_bias + rx_term + ctle + vga. Source: 100 ohm differential (50 ohm a side), board AC caps 100 nF, pad + ESD 200 fF a side.
* Gains are taken against (padp - padn). VGA load: 4 slicer inputs, 20 fF a side each (18.2 to 22.4 fF, slicer header), and
* the route to them (cw_sp/cw_sn, rx_lane's estimate). Supplies split per block for currents; the VGA's rail (from rx_bias) through Vmr.
Vdd_term vdd_term 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_ctle vdd_ctle 0 {vdd}
Vdd_vga vdd_vga 0 {vdd}
* bench reference: 20 uA pushed into iref behind 10 Mohm || 5 pF
Iref 0 iref 20u
Rref iref 0 10meg
Cref iref 0 5p
Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd_bias 0 rx_bias
Vmr vreg vregv 0
* transmitter stand-in: differential AC source, 50 ohm a side, AC-coupled on the board
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac -0.5
Rsrcp srcp txp 50
Rsrcn srcn txn 50
Cacp txp padp 100n
Cacn txn padn 100n
Cpadp padp 0 200f
Cpadn padn 0 200f
Xterm padp padn vcm_t vdd_term 0 rx_term
* code bits, set per code in the control block
Vc2 ctle2 0 dc 0
Vc1 ctle1 0 dc 0
Vc0 ctle0 0 dc 0
Xctle padp padn cp cn ctle2 ctle1 ctle0 vtrip nbias_ctle vdd_ctle 0 ctle
Vg2 vga2 0 dc 0
Vg1 vga1 0 dc 0
Vg0 vga0 0 dc 0
Xvga cp cn sp sn vga2 vga1 vga0 vregv vdd_vga 0 vga
Cslp sp 0 80f
Csln sn 0 80f
cw_sp sp 0 20f
cw_sn sn 0 20f
* the VGA's DCOC integrators start near where they settle, as in bench vga; KLU. Each analysis below starts its
* operating point afresh (154 of them fell back on gmin stepping at tt in the CI run on 06a391c): one ac a code
* pair, 10 MHz to 1 GHz in three points (ngspice's lin 2 gives one), not one ac at each frequency. keepopinfo: each ac
* leaves its operating point as a plot beside it, read there in place of a second op at the same codes (the same
* values to 16 digits, scratch decks of 2026-12-21); the CTLE's figures come from the pairs at VGA code 0. Each
* pair's plots are destroyed once read (kept, 128 plots took 16 of the run's 42 s at tt)
.nodeset v(xvga.qp)=0.77 v(xvga.qn)=0.77
* a guess for the CTLE (its CM loop, tails, degeneration and switch nodes): Newton then converges directly at every
* pair at tt and at about half the pairs elsewhere; reltol 1e-6 so that it ends where gmin stepping does
.nodeset v(xctle.pcm)=0.6 v(xctle.cmda)=0.85 v(xctle.cmtail)=0.12 v(xctle.cmcx)=0.7
.nodeset v(xctle.srcp)=0.31 v(xctle.srcn)=0.31 v(xctle.ra1)=0.31 v(xctle.ra2)=0.31 v(xctle.ra4)=0.31
.nodeset v(xctle.rb1)=0.31 v(xctle.rb2)=0.31 v(xctle.rb4)=0.31
.nodeset v(xctle.ca1)=0.04 v(xctle.ca2)=0.04 v(xctle.ca4)=0.04 v(xctle.cb1)=0.04 v(xctle.cb2)=0.04 v(xctle.cb4)=0.04
.options klu keepopinfo reltol=1e-6
.control
let vsup = @vdd_ctle[dc]
set vs = "$&vsup"
set cmmax = 0
set pkmax = -100
set bmax = -100
foreach code 0 1 2 3 4 5 6 7
  let v2 = floor($code/4)*$vs
  let v1 = (floor($code/2) - 2*floor($code/4))*$vs
  let v0 = ($code - 2*floor($code/2))*$vs
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  foreach gcode 0 1 2 3 4 5 6 7
    let w2 = floor($gcode/4)*$vs
    let w1 = (floor($gcode/2) - 2*floor($gcode/4))*$vs
    let w0 = ($gcode - 2*floor($gcode/2))*$vs
    alter vg2 dc = $&w2
    alter vg1 dc = $&w1
    alter vg0 dc = $&w0
    ac lin 3 10meg 1g
*   ---- at VGA code 0, the CTLE code's figures: output CM against vtrip, CTLE peaking, VGA output CM
    if $gcode = 0
      let gcc = db((v(cp)-v(cn))/(v(padp)-v(padn)))
      let g10m = gcc[0]
      set g10 = "$&g10m"
      let g1g = gcc[2]
      set g1 = "$&g1g"
      let pk = $g1 - $g10
      setplot previous
      let cmerr = abs((v(cp)+v(cn))/2 - v(vtrip))*1000
      set cme = "$&cmerr"
      let vgacm = (v(sp)+v(sn))/2*1000
      set vcm = "$&vgacm"
      if $code = 0
        let ictle = -i(vdd_ctle)*1000
        let ibias = -i(vdd_bias)*1000
        let ivga = (i(vmr)-i(vdd_vga))*1000
        let ibias = ibias - i(vmr)*1000
        let vcmt = v(vcm_t)
        let vtr = v(vtrip)
        let vrg = v(vreg)
        echo "info: vcm_t $&vcmt V, vtrip $&vtr V, vreg $&vrg V, supply ctle $&ictle mA, bias $&ibias mA (rail regulator included), vga $&ivga mA (its rail and vdd pin)"
      end
      setplot next
      echo "info: ctle code $code gain10m $g10 dB gain1g $g1 dB peaking $&pk dB, cm error $cme mV, vga out cm $vcm mV"
      if $cme > $cmmax
        set cmmax = $cme
      end
      if pk > $pkmax
        set pkmax = "$&pk"
      end
    end
*   ---- CTLE + VGA boost over all 64 code pairs, from the termination's input
    let gss = db((v(sp)-v(sn))/(v(padp)-v(padn)))
    let g10m = gss[0]
    set g10 = "$&g10m"
    let g1g = gss[2]
    let bst = g1g - $g10
    if bst > $bmax
      set bmax = "$&bst"
      set bpair = "ctle $code vga $gcode gain10m $g10 dB gain1g $&g1g dB"
*     VGA output CM and CTLE CM error at the best pair so far, from its operating point
      setplot previous
      let vgacm = (v(sp)+v(sn))/2*1000
      set vgacmb = "$&vgacm"
      let vgadiff = (v(sp)-v(sn))*1000
      set vgadiffb = "$&vgadiff"
      let ctlecm = abs((v(cp)+v(cn))/2 - v(vtrip))*1000
      set ctlecmb = "$&ctlecm"
      setplot next
    end
    destroy all
  end
end
echo "info: best boost pair: $bpair"
echo "info: at the best pair: ctle cm error $ctlecmb mV, vga output differential $vgadiffb mV"
echo "ctle_cm_error_mv = $cmmax"
echo "ctle_peaking_db = $pkmax"
echo "boost_db = $bmax"
echo "vga_cm_mv = $vgacmb"
.endc
.end
