* idle_standin.spice : a regulator that takes the load after a set response time
* The source copies the idle bench's load step {delay} later, and a slow
* integrator holds VOUT at 1.2 V at both operating points. Ideal elements, for
* the tests of the bench's measurements only.
.subckt ldo_fvf vin vss vref vout sense fast
icopy  vin vout pwl(0 1u {10u + delay} 1u {11u + delay} 5m)
bint   vss acc i = 100 * (1.2 - v(sense, vss))
cacc   acc vss 1
racc   acc vss 1e12
gout   vin vout acc vss 1
.ends ldo_fvf
