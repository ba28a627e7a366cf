* ctle: one source-degenerated lvt NMOS stage, 8 codes of RS/CS, output CM held at vtrip by a two-loop CMFB.
* Ports: inp inn (CM vcm_t ~1.08 V), outp outn (CM vtrip +-15 mV, 100-400 mVppd into the VGA), ctle2..0 (CMOS, 0 least peaking),
*        vtrip (CM target), nbias (gate of the nfet_01v8 w=2 l=0.5 20 uA unit), vdd, vss.  Load: the VGA's 2.27 kohm differential attenuator; Zout 288 ohm + 58 fF a side (tt, scratch).
* Budget: 2.0 mA, uses 1.54 mA; into the VGA DC gain -2.9..-10.1 dB, peaking 0.7..14.2 dB at 1 GHz over 10 MHz by code; CM error 0.7 / 5.0 / 2.4 mV tt / slow / fast (bench frontend).
.subckt ctle inp inn outp outn ctle2 ctle1 ctle0 vtrip nbias vdd vss
* ---- code complements (RS legs are on for a 0 bit): minimum inverters, static
XMI0N ctle0b ctle0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P ctle0b ctle0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1N ctle1b ctle1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P ctle1b ctle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N ctle2b ctle2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P ctle2b ctle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- input pair: lvt, W 32 at 0.75 mA: gm 9 mS, VGS 0.76 V leaves 0.32 V on the tails (vcm_t replica in rx_bias)
XM1 outn inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM2 outp inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* ---- split tails: 40 units = 0.8 mA nominal a side (0.75 mA at VDS 0.32 V)
XMT1 srcp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
XMT2 srcn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
cw_srcp srcp vss 10f
cw_srcn srcn vss 10f
* ---- degeneration RS: base 1.29 kohm (code 7: 1 + gm RS/2 = 6.2, DC -8 dB under +6 dB HF gain) plus legs on for a 0 bit,
*      binary in conductance: 0.26 / 0.53 / 1.06 mS (res_high_po w 1.41: 230 ohm/um + 280 ohm heads; switch Ron counted)
XRS0 srcp srcn vss sky130_fd_pr__res_high_po w=1.41 l=4.4
* leg 1 (ctle0 = 0): 2 x 1.63 kohm + 520 ohm switch (w 2 at VGS 1.5 V) = 3.78 kohm
XRA1 srcp ra1 vss sky130_fd_pr__res_high_po w=1.41 l=5.88
XSA1 ra1 ctle0b rb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB1 rb1 srcn vss sky130_fd_pr__res_high_po w=1.41 l=5.88
* leg 2 (ctle1 = 0): 2 x 816 ohm + 260 ohm (w 4) = 1.89 kohm
XRA2 srcp ra2 vss sky130_fd_pr__res_high_po w=1.41 l=2.34
XSA2 ra2 ctle1b rb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB2 rb2 srcn vss sky130_fd_pr__res_high_po w=1.41 l=2.34
* leg 4 (ctle2 = 0): 2 x 409 ohm + 130 ohm (w 8) = 948 ohm
XRA4 srcp ra4 vss sky130_fd_pr__res_high_po w=1.41 l=0.57
XSA4 ra4 ctle2b rb4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB4 rb4 srcn vss sky130_fd_pr__res_high_po w=1.41 l=0.57
* ---- degeneration CS (MIM, 2 fF/um2): base 150 fF plus legs on for a 1 bit, 220 / 440 / 880 fF (zero 73 MHz at code 7)
*      each leg two symmetric halves (cap on one source, switch to the other); switch Ron x half cap = 29 ps (pole 5.5 GHz)
XCS0 srcp srcn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCA1 srcp ca1 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XSC1 ca1 ctle0 srcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1 srcn cb1 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XSD1 cb1 ctle0 srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA2 srcp ca2 sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
XSC2 ca2 ctle1 srcn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2 srcn cb2 sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
XSD2 cb2 ctle1 srcp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCA4 srcp ca4 sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
XSC4 ca4 ctle2 srcn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCB4 srcn cb4 sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
XSD4 cb4 ctle2 srcp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- loads: RL 331 ohm a side to the centre tap cmcx (|| PMOS ro about 1 kohm: HF gain gm x RL = +6 dB, output pole > 8 GHz)
XRLP outp cmcx vss sky130_fd_pr__res_high_po w=2.85 l=1.65
XRLN outn cmcx vss sky130_fd_pr__res_high_po w=2.85 l=1.65
* self-biased PMOS half: gates on the centre tap, a diode for CM (low CM impedance, fast) and a current source for the signal
* lvt, L 0.35: 2 x 2.6 um, so that at fast (vtrip 0.67 V, VSG 1.22 V) it carries less than the tail and the
* controlled half keeps range (4 fingers carried the whole tail there at a CM 47 mV over vtrip)
XMS1 outp cmcx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 m=2 mult=2
XMS2 outn cmcx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 m=2 mult=2
* controlled PMOS half: gate from the CM amplifier, supplies the rest of the tail current (0.28-0.51 mA over corners)
XMP1 outp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 m=4 mult=4
XMP2 outn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 m=4 mult=4
* ---- CM amplifier: 5-transistor OTA, cmcx against vtrip, gain about 100 (L 0.5 / L 1) so its own offset stays < 5 mV
* input lvt w 8 l 0.5: weak inversion at 20 uA, VGS 0.6 V keeps its tail above VDSsat at slow
XME1 cmda cmcx cmtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XME2 pcm vtrip cmtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 2 units = 40 uA
XMTE cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* mirror: lvt L 1 for output resistance
XMPA cmda cmda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pcm cmda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the CM loop on pcm: 25 um2 PMOS gate cap (~0.2 pF) to vdd
XMCP vdd pcm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- wire loads on the outputs (the VGA input capacitance itself is outside this block)
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends ctle
