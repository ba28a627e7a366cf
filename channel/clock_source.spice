* clock_source: the bench's four 1 GHz clock phases for pi, each behind 50 ohm (ideal sources: bench only).
* Out: ckip (0 deg), ckqp (Q, lags I by 90 deg), ckin, ckqn (their inverses); sine, CM vcm, amplitude va a pin
* (pi's stated input level: CM 1.2 V, 0.15 V peak = 0.3 Vpp a pin, 0.6 Vppd); ckip rises through vcm at t = n/f.
.subckt clock_source ckip ckin ckqp ckqn vcm=1.2 va=0.15 f=1e9
Vip sip 0 SIN({vcm} {va} {f} 0 0 0)
Vqp sqp 0 SIN({vcm} {va} {f} 0 0 -90)
Vin sin 0 SIN({vcm} {va} {f} 0 0 180)
Vqn sqn 0 SIN({vcm} {va} {f} 0 0 90)
Rip sip ckip 50
Rqp sqp ckqp 50
Rin sin ckin 50
Rqn sqn ckqn 50
.ends clock_source
