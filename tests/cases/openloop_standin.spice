* openloop_standin.spice : a regulator that does not respond, for the loadstep bench
* 100 uA into VOUT from VIN, and VOUT held at 1.2 V only through 10 MOhm, so a
* larger load discharges Cout at the step over its capacitance. Ideal elements,
* for the tests of the bench's measurements only.
.subckt ldo_fvf vin vss vref vout sense fast
iout  vin vout 100u
vkeep keep vss 1.2
rkeep vout keep 10meg
.ends ldo_fvf
