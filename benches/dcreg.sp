* dcreg.sp : ldo_fvf VOUT error over line and load
* ngspice -b, with the models and the ldo_fvf subcircuit supplied

* VIN is swept from 1.6 V to 1.95 V here, so the corner's {vdd} only starts
* the sweep. Line and load take their two ends and the load its middle, since
* the error moves monotonically with each, and the 30-sample rows run this
* deck 210 times.
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss 0

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
dc vin 1.6 1.95 0.35 iload 0 5m 2.5m
let error = 100 * (v(vout) / 1.2 - 1)
let high = vecmax(error)
let low = vecmin(error)
echo "err_hi_pct = $&high"
echo "err_lo_pct = $&low"
.endc
.end
