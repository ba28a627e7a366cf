* thr_dac: 6-bit differential threshold for an error slicer: two R-2R ladders (code, complement), shunt-attenuated.
* In: thr5..thr0 CMOS (binary, 63 = most positive). Out: thp/thn, CM near an inverter trip (0.85-0.89 V at tt), thp - thn = vdd x (2 code - 63)/64 x 3/14.
* Budget: about 44 uA (tt), 60 uA (fast); span a ratio of vdd (+-5 % with vdd, not with the resistor corner).
.subckt thr_dac thr5 thr4 thr3 thr2 thr1 thr0 thp thn vdd vss

* ---- bit drivers: ladder A (thp) is driven by the code, ladder B (thn) by its complement, through equal
* final inverters (Wn 1 Wp 2.5, about 1 kohm = 1.2 % of an 80 kohm 2R leg, so the 31/32 step errs by < 0.5 LSB)
XIb5 b5n thr5 vdd vss thr_dac_inv0
XIb4 b4n thr4 vdd vss thr_dac_inv0
XIb3 b3n thr3 vdd vss thr_dac_inv0
XIb2 b2n thr2 vdd vss thr_dac_inv0
XIb1 b1n thr1 vdd vss thr_dac_inv0
XIb0 b0n thr0 vdd vss thr_dac_inv0
XDa5 da5 b5n vdd vss thr_dac_drv
XDa4 da4 b4n vdd vss thr_dac_drv
XDa3 da3 b3n vdd vss thr_dac_drv
XDa2 da2 b2n vdd vss thr_dac_drv
XDa1 da1 b1n vdd vss thr_dac_drv
XDa0 da0 b0n vdd vss thr_dac_drv
XDb5 db5 thr5 vdd vss thr_dac_drv
XDb4 db4 thr4 vdd vss thr_dac_drv
XDb3 db3 thr3 vdd vss thr_dac_drv
XDb2 db2 thr2 vdd vss thr_dac_drv
XDb1 db1 thr1 vdd vss thr_dac_drv
XDb0 db0 thr0 vdd vss thr_dac_drv

* ---- ladders: unit R = res_high_po w 0.69 l 82 (about 40 kohm; w 0.69 for matching), 2R = two units in series.
* Output at the MSB node: vdd x code/64 behind R (ladder A), vdd x (63 - code)/64 (ladder B).
XLa thp da5 da4 da3 da2 da1 da0 vss thr_dac_ladder
XLb thn db5 db4 db3 db2 db1 db0 vss thr_dac_ladder

* ---- attenuator: each output goes to thcm through S = R/3 || 3R/2 = 3R/11 (three units in parallel beside
* three series pairs of parallel units); thcm is a virtual ground for the difference: k = S / (S + R) = 3/14,
* every term the same unit, so k follows no resistor corner. thcm is held at an inverter trip point by a shorted replica of
* the VGA's input inverter (Wp = 2 Wn, L 0.15), so the output CM sits within about a quarter of
* (vdd x 63/128 - trip) of the slicer's input CM, so the threshold pair runs near the main pair's CM. The slicer
* refers (thp - thn) x 0.74 at ff, 1.71 V, 100 C, where the VGA's CM is lowest and the DAC's span is smallest
* (vdd): k = 1/5 left 247 mV there against 250 (bench thr), so k is 3/14, 15/14 of it; code 45 then sits where
* code 46 did (27 x 15/14 = 28.9 half steps against 29), and the training's dLev code moves with it.
XRh1 thp thcm vss sky130_fd_pr__res_high_po w=0.69 l=82 m=3 mult=3
XRs1a thp sa1 vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
XRs2a sa1 sa2 vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
XRs3a sa2 thcm vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
XRh2 thn thcm vss sky130_fd_pr__res_high_po w=0.69 l=82 m=3 mult=3
XRs1b thn sb1 vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
XRs2b sb1 sb2 vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
XRs3b sb2 thcm vss sky130_fd_pr__res_high_po w=0.69 l=82 m=2 mult=2
* replica: Wn 0.42 Wp 0.84, the smallest copy of the ratio; a few kohm at the trip point
XMrn thcm thcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp thcm thcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- kickback decoupling: MIM 10 x 10 (200 fF) to vss each side and 200 fF across: the aux pair's
* differential kick (estimated 3 fC) moves thp - thn by < 5 mV and returns when the slicer precharges
XCp thp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn thn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd thp thn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends thr_dac

* 6-bit voltage-mode R-2R: d5 (MSB) at the output end; termination 2R to vss at the LSB end
.subckt thr_dac_ladder out d5 d4 d3 d2 d1 d0 vss
XT1 m0 t0 vss sky130_fd_pr__res_high_po w=0.69 l=82
XT2 t0 vss vss sky130_fd_pr__res_high_po w=0.69 l=82
XA0 m0 a0 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB0 a0 d0 vss sky130_fd_pr__res_high_po w=0.69 l=82
XS0 m0 m1 vss sky130_fd_pr__res_high_po w=0.69 l=82
XA1 m1 a1 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB1 a1 d1 vss sky130_fd_pr__res_high_po w=0.69 l=82
XS1 m1 m2 vss sky130_fd_pr__res_high_po w=0.69 l=82
XA2 m2 a2 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB2 a2 d2 vss sky130_fd_pr__res_high_po w=0.69 l=82
XS2 m2 m3 vss sky130_fd_pr__res_high_po w=0.69 l=82
XA3 m3 a3 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB3 a3 d3 vss sky130_fd_pr__res_high_po w=0.69 l=82
XS3 m3 m4 vss sky130_fd_pr__res_high_po w=0.69 l=82
XA4 m4 a4 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB4 a4 d4 vss sky130_fd_pr__res_high_po w=0.69 l=82
XS4 m4 out vss sky130_fd_pr__res_high_po w=0.69 l=82
XA5 out a5 vss sky130_fd_pr__res_high_po w=0.69 l=82
XB5 a5 d5 vss sky130_fd_pr__res_high_po w=0.69 l=82
.ends thr_dac_ladder

* input inverter, minimum size (static code)
.subckt thr_dac_inv0 out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends thr_dac_inv0

* leg driver: Wn 1 Wp 2.5, equal pull-up and pull-down resistance (about 1 kohm) into a 80 kohm leg
.subckt thr_dac_drv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends thr_dac_drv
