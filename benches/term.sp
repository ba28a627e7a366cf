* term: termination resistance per side (differential DC measurement / 2), rx_term with vcm_t from rx_bias
* A 1 mA DC current is forced from padn to padp through the pair; r_ohm = (v(padp) - v(padn)) / 1 mA / 2.
Vdd_term vdd_term 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref 0 iref 20u
Rref iref 0 10meg
Cref iref 0 5p
* vreg: the VGA's rail, unloaded here
Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd_bias 0 rx_bias
Xterm padp padn vcm_t vdd_term 0 rx_term
* differential test current: 1 mA into padp, out of padn (no net current into vcm_t)
Itest padn padp dc 1m
.control
op
let rdiff = (v(padp) - v(padn))/1e-3
let rside = rdiff/2
let vcmt = v(vcm_t)
echo "info: vcm_t $&vcmt V, differential $&rdiff ohm"
echo "r_ohm = $&rside"
.endc
.end
