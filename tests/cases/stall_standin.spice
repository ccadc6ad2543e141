* stall_standin.spice : a regulator whose transient cannot go on past 30 us
* A relaxation loop of 1 aF turns on at 30 us and drives the time step to
* nothing. Ideal elements, for the tests of the benches' failure only.
.subckt ldo_fvf vin vss vref vout sense fast
bout  vout vss v = 1.2 + (time > 30u ? 0.01 * v(osc2, vss) : 0)
bosc  osc vss v = (time > 30u) && (v(osc2, vss) < 0.5) ? 1 : 0
rosc  osc osc2 1
cosc  osc2 vss 1e-18
.ends ldo_fvf
