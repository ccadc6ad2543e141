* loop_standin.spice : two-pole stand-in regulator for the loop bench
* VOUT = 1.2 V A / (1 + A) at DC; the loop gain is A / ((1 + s/p1)(1 + s/p2)).
* Ideal elements, for the tests of the bench's margin measurement only.
.subckt ldo_fvf vin vss vref vout sense fast
berr  n1 vss v = {gain} * (2 * v(vref, vss) - v(sense, vss))
r1    n1 n2 1
c1    n2 vss {1 / (6.283185307 * pole1)}
e2    n3 vss n2 vss 1
r2    n3 n4 1
c2    n4 vss {1 / (6.283185307 * pole2)}
eout  vout vss n4 vss 1
.ends ldo_fvf
