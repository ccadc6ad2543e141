* iq.sp : ldo_fvf quiescent current from VIN at zero load
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit supplied

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
* 1 uF with its 15 mOhm ESR, SENSE tied to VOUT, no load current
cout   vout esr 1u
resr   esr vss 15m

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
op
let iq = -1e6 * i(vin)
let error = 100 * (v(vout) / 1.2 - 1)
echo "iq_ua = $&iq"
echo "vout_err_pct = $&error"
.endc
.end
