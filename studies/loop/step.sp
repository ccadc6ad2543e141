* step.sp : ldo_fvf load step with the boost enabled or held off, for the loop study
* ngspice -b, with the models, {vdd}, {before}, {after}, {ready} and the ldo_fvf subcircuit included

.param before = 100u
.param after = 5m
.param ready = 1

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
* The DC value is the operating point that sets the final VOUT; the transient
* steps from {before} to {after} at 10 us with a 1 us edge.
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss dc {after} pwl(0 {before} 10u {before} 11u {after})

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

* READY is held at the level it reaches after start-up, or low, which keeps
* the detector from asserting the boost
vready xdut.ready 0 {ready * vdd}

.control
op
let final_v = v(vout)
echo "final_v = $&final_v"

* Long enough for the detector's late assertions, about 200 us after the edge
tran 50n 250u
meas tran before find v(vout) at=9.9u
meas tran lowest min v(vout) from=10u to=250u
meas tran highest max v(vout) from=10u to=250u
let undershoot = 1000 * (before - lowest)
let overshoot = 1000 * (highest - before)
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(xdut.gate) v(xdut.boost)
.endc
.end
