* rx_lane: the phalanx-rx receiver slice, pad to demux outputs (not a leaf cell; benches .include it after
* the leaf cells). Ports: pads, the bench's 20 uA reference and four 1 GHz clock phases, every code, the
* idle gate, the divider reset; out: d/e words at 250 MHz and the word clocks. Supply vdd, vss.
* Codes are CMOS levels, most significant bit first. Slicers: de/do data (even on ck, odd on ckb),
* ee/eo error (thresholds from their own thr_dac). The data slicers' thresholds sit at vtrip (0 V).
.subckt rx_lane padp padn iref ckip ckin ckqp ckqn
+ ctle2 ctle1 ctle0 vga2 vga1 vga0 pi5 pi4 pi3 pi2 pi1 pi0
+ the5 the4 the3 the2 the1 the0 tho5 tho4 tho3 tho2 tho1 tho0
+ tde5 tde4 tde3 tde2 tde1 tde0 tdo5 tdo4 tdo3 tdo2 tdo1 tdo0
+ tee5 tee4 tee3 tee2 tee1 tee0 teo5 teo4 teo3 teo2 teo1 teo0
+ cal en rstb
+ d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 clk250 clk125 vdd vss

* analog front end: termination, bias, CTLE, VGA (slicer input = vga outputs sp/sn)
Xterm padp padn vcm_t vdd vss rx_term
Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd vss rx_bias
Xctle padp padn cp cn ctle2 ctle1 ctle0 vtrip nbias_ctle vdd vss ctle
Xvga cp cn sp sn vga2 vga1 vga0 vreg vdd vss vga
* VGA-to-slicer route, a side (floorplan estimate): the four slicers stand in a column beside the VGA's output
* edge at about 30 um pitch, so sp/sn run about 120 um along the column plus 4 stubs of about 10 um, 160 um of
* met2/met3 at about 0.12 fF/um to substrate and neighbours: 20 fF
cw_sp sp vss 20f
cw_sn sn vss 20f

* clock path: the PI stays on in idle (en tied high); only clkbuf gates the clock
Xpi ckip ckin ckqp ckqn pi5 pi4 pi3 pi2 pi1 pi0 vdd nbias_pi pip pin vdd vss pi
Xclkbuf pip pin en ck ckb vdd vss clkbuf
Xclkdiv ck rstb clk500 clk250 clk125 vdd vss clkdiv

* slicers: data at 0 V threshold, error at +dLev from their DACs
Xsde sp sn vtrip vtrip ck qde qdeb cal tde5 tde4 tde3 tde2 tde1 tde0 vdd vss slicer
Xsdo sp sn vtrip vtrip ckb qdo qdob cal tdo5 tdo4 tdo3 tdo2 tdo1 tdo0 vdd vss slicer
Xsee sp sn thpe thne ck qee qeeb cal tee5 tee4 tee3 tee2 tee1 tee0 vdd vss slicer
Xseo sp sn thpo thno ckb qeo qeob cal teo5 teo4 teo3 teo2 teo1 teo0 vdd vss slicer
Xthe the5 the4 the3 the2 the1 the0 thpe thne vdd vss thr_dac
Xtho tho5 tho4 tho3 tho2 tho1 tho0 thpo thno vdd vss thr_dac

* 1:8 demultiplexers to 250 MHz
Xdmd qde qdo ck clk250 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss demux
Xdme qee qeo ck clk250 e7 e6 e5 e4 e3 e2 e1 e0 vdd vss demux
.ends rx_lane
