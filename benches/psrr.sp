* psrr.sp : ldo_fvf supply rejection from VIN to VOUT
* ngspice -b, with the models, {vdd}, {iload} and the ldo_fvf subcircuit supplied

.param iload = 5m

* ------------------------------------------------------------------ supplies
vin    vin 0 dc {vdd} ac 1
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
op
let error = 100 * (v(vout) / 1.2 - 1)
echo "vout_err_pct = $&error"
if abs(error) > 3
  echo "Error: VOUT is $&error % from 1.2 V at the operating point, so the loop does not regulate"
  quit 1
end

ac dec 10 100k 1meg
let rejection = -db(v(vout) / v(vin))
let tracking = abs(v(xdut.gate) / v(vin))
let last = length(rejection) - 1
let psrr_100k = rejection[0]
let psrr_1m = rejection[last]
let gate_100k = tracking[0]
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_1m_db = $&psrr_1m"
echo "gate_vin_100k = $&gate_100k"
.endc
.end
