* transient_standin.spice : stand-in regulators for the transient benches
* VOUT follows a given waveform of time (and of VIN for the line step).
* Ideal elements, for the tests of the benches' measurements only.
.subckt ldo_fvf vin vss vref vout sense fast
bout  vout vss v = {wave}
.ends ldo_fvf
