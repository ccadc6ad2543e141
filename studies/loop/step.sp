* step.sp : ldo_fvf undershoot for the 100 uA to 5 mA step, boost enabled or held off
* ngspice -b, with the models, {vdd}, {ready} and the ldo_fvf subcircuit included

.param ready = 1

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss pwl(0 100u 20u 100u 21u 5m)

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

* READY is held at the level it reaches after start-up, or low, which keeps
* the detector from asserting the boost
vready xdut.ready 0 {ready * vdd}

.control
tran 50n 100u
meas tran before find v(vout) at=19.9u
meas tran lowest min v(vout) from=20u to=100u
meas tran boost_high max v(xdut.boost) from=20u to=100u
let undershoot = 1000 * (before - lowest)
echo "undershoot_mv = $&undershoot"
echo "boost_peak_v = $&boost_high"
.endc
.end
