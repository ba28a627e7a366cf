vga: pair gain by code, stage bandwidth, DCOC corner, output offset with the loop settled and held open, CM, compression
* Inputs driven at vtrip from a shorted replica of the VGA's input-inverter unit (kit devices, the finger
* rx_bias must copy), buffered by an ideal source. Load: 4 slicer inputs, 15 fF a side each.
* The loop is held open by tying the integrator outputs xvga.qp/xvga.qn through 1 ohm to a source (Rqp/Rqn
* altered from 1e15 to 1 ohm): at vtrip for offset_open_mv (no correction), at the settled values for the
* compression sweep (offset kept nulled, the loop cannot follow a DC sweep).
Vdd vdd 0 {vdd}
* the block has its own supply source, so idd_ma is the block's current alone
Vddv vddv 0 {vdd}
XNr vtr vtr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPr vtr vtr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Evt vcm 0 vtr 0 1
* differential drive about vtrip: inn mirrors inp; dc 0 = inputs shorted at vtrip
Vip inp vcm dc 0 ac 0.5
Ein inn vcm inp vcm -1
Vc2 vga2 0 0
Vc1 vga1 0 0
Vc0 vga0 0 0
Xvga inp inn outp outn vga2 vga1 vga0 vddv 0 vga
Cslp outp 0 60f
Csln outn 0 60f
Rqp xvga.qp qhp 1e15
Vqp qhp 0 0.85
Rqn xvga.qn qhn 1e15
Vqn qhn 0 0.85

.control
* accumulators live in the const plot
let gmax = -1e3
let gmin = 1e3
let bwmin = 1e15
let fcmax = 0
let offc = 0
let offo = 0
let p1db = 1e3
let code = 0
let vd = 0
let vt = 0
let oc = 0
let oo = 0
let osg = 0
let qps = 0
let qns = 0
let opos = 0
let ncmp = 0
op
let const.vd = v(vdd)
let const.vt = v(vcm)
let idd = -i(vddv)*1e3
let cmo = (v(outp)+v(outn))/2
echo "idd_ma = $&idd"
echo "cm_out_v = $&cmo"
while code < 8
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 2*floor(code/2)
  let u2 = b2*vd
  let u1 = b1*vd
  let u0 = b0*vd
  alter vc2 dc = u2
  alter vc1 dc = u1
  alter vc0 dc = u0
* loop closed: offset, then the transfer
  alter rqp = 1e15
  alter rqn = 1e15
  op
  let const.oc = abs(v(outp)-v(outn))*1e3
  let const.osg = v(outp)-v(outn)
  let const.qps = v(xvga.qp)
  let const.qns = v(xvga.qn)
  ac dec 20 100 3e10
  let gd = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let g1 = db((v(xvga.o1p)-v(xvga.o1n))/(v(inp)-v(inn)))
  let g2 = db((v(outp)-v(outn))/(v(xvga.o1p)-v(xvga.o1n)))
  meas ac g0 find gd at=1e8 > /dev/null
  meas ac g10 find g1 at=1e8 > /dev/null
  meas ac g20 find g2 at=1e8 > /dev/null
  meas ac g1g find gd at=1e9 > /dev/null
  let tg = g0-3
  let t1 = g10-3
  let t2 = g20-3
  meas ac fc when gd=tg rise=1 > /dev/null
  meas ac bw1 when g1=t1 fall=1 from=1e8 > /dev/null
  meas ac bw2 when g2=t2 fall=1 from=1e8 > /dev/null
  let droop = g0 - g1g
  let bw1g = bw1/1e9
  let bw2g = bw2/1e9
  let fck = fc/1e3
  echo "code $&code: gain $&g0 dB (stages $&g10, $&g20), bw $&bw1g, $&bw2g GHz, droop at 1 GHz $&droop dB, corner $&fck kHz, offset $&oc mV"
  if g0 > gmax
    let const.gmax = g0
  end
  if g0 < gmin
    let const.gmin = g0
  end
  if bw1 < bwmin
    let const.bwmin = bw1
  end
  if bw2 < bwmin
    let const.bwmin = bw2
  end
  if fc > fcmax
    let const.fcmax = fc
  end
  if oc > offc
    let const.offc = oc
  end
* loop held open at vtrip: no correction
  alter rqp = 1
  alter rqn = 1
  alter vqp dc = vt
  alter vqn dc = vt
  op
  let const.oo = abs(v(outp)-v(outn))*1e3
  if oo > offo
    let const.offo = oo
  end
* compression at codes 0 and 7: loop held at its settled state, differential DC sweep each way
  if (code = 0) | (code = 7)
    alter vqp dc = qps
    alter vqn dc = qns
    dc vip 0.005 0.35 0.005
    let od = v(outp)-v(outn)
    let vind = 2*(v(inp)-v(vcm))
    let a0 = (od[1]-od[0])/(vind[1]-vind[0])
    let cr = (od-osg)/(a0*vind)
    if cr[length(cr)-1] < 0.891
      meas dc op1 find od when cr=0.891 fall=1 > /dev/null
      let const.opos = op1
      dc vip -0.005 -0.35 -0.005
      let od = v(outp)-v(outn)
      let vind = 2*(v(inp)-v(vcm))
      let a0 = (od[1]-od[0])/(vind[1]-vind[0])
      let cr = (od-osg)/(a0*vind)
      if cr[length(cr)-1] < 0.891
        meas dc oneg find od when cr=0.891 fall=1 > /dev/null
        let swing = 2*min(abs(opos-osg), abs(oneg-osg))*1e3
        echo "code $&code: 1 dB compression at $&swing mVppd out"
        if swing < p1db
          let const.p1db = swing
        end
        let const.ncmp = ncmp + 1
      else
        echo "code $&code: no 1 dB compression within the negative sweep"
      end
    else
      echo "code $&code: no 1 dB compression within the positive sweep"
    end
  end
  let const.code = code + 1
end
let bwg = bwmin/1e9
echo "gain_max_db = $&gmax"
echo "gain_min_db = $&gmin"
echo "bw_stage_ghz = $&bwg"
echo "dcoc_corner_hz = $&fcmax"
echo "offset_mv = $&offc"
echo "offset_open_mv = $&offo"
if ncmp = 2
  echo "out_1db_mvppd = $&p1db"
end
.endc
.end
