vga_dcoc: the DCOC loop's low-frequency corner at VGA codes 0 and 7, loop closed, the block alone
* Supply: the VGA's rail vreg at the corner's regulated level (parameter vreg_v, signoff/vga.toml), vtrip from a
* shorted replica of the VGA's unit on it (rx_bias's own replica; rx_bias is not drawn). Inputs: a differential source
* about vtrip behind the CTLE's output impedance, 288 ohm a side (res_high_po w 2.85 l 1.32, the CTLE load's
* poly) and 58 fF; load: four 20 fF slicer inputs a side and the route to them (cw_sp/cw_sn, rx_lane's estimate). The corner is where the pair's gain (outp-outn over inp-inn) rises through
* 3 dB under its value at 100 MHz; the DCOC corner rises with the code, so codes 0 and 7 bound it.
* Only ports are probed, so the same deck runs on the schematic, the extraction and a planted layout fault.
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg_v}
XNr vtr vtr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr vtr vtr vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Evt vcm 0 vtr 0 1
Vip srcp vcm dc 0 ac 0.5
Ein srcn vcm srcp vcm -1
XRsp srcp inp 0 sky130_fd_pr__res_high_po w=2.85 l=1.32
XRsn srcn inn 0 sky130_fd_pr__res_high_po w=2.85 l=1.32
Cctp inp 0 58f
Cctn inn 0 58f
Vc2 vga2 0 0
Vc1 vga1 0 0
Vc0 vga0 0 0
Xvga inp inn outp outn vga2 vga1 vga0 vreg vdd 0 vga
Cslp outp 0 80f
Csln outn 0 80f
cw_sp outp 0 20f
cw_sn outn 0 20f

.control
* accumulators live in the const plot
let fcmax = 0
let vd = 0
let u = 0
op
let const.vd = v(vdd)
foreach code 0 7
  let const.u = $code / 7 * vd
  alter vc2 dc = u
  alter vc1 dc = u
  alter vc0 dc = u
  ac dec 20 10 1e9
  let gd = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  meas ac gflat find gd at=1e8 > /dev/null
  let tg = gflat - 3
  meas ac fc when gd=tg rise=1 > /dev/null
  echo "code $code: gain $&gflat dB at 100 MHz, DCOC corner $&fc Hz"
  if fc > fcmax
    let const.fcmax = fc
  end
end
echo "dcoc_corner_hz = $&fcmax"
.endc
.end
