* startup.sp : ldo_fvf start-up time and overshoot for a 100 us VIN ramp
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit supplied

* ------------------------------------------------------------------ supplies
vin    vin 0 pwl(0 0 100u {vdd})
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
tran 1u 2.05m
meas tran highest max v(vout)
let overshoot = 100 * (highest / 1.2 - 1)

* start-up: the last sample outside 3% of 1.2 V; a run that ends outside
* the band reports its whole length
let wave = v(vout)
let times = time
let index = length(times) - 1
let startup = 0
while index >= 0
  if abs(wave[index] - 1.2) > 0.036
    let startup = 1e6 * times[index]
    break
  end
  let index = index - 1
end

* READY: its last rise through half of VIN; BOOST: its highest value before
let ready = v(xdut.ready)
let supply = v(vin)
let boost = v(xdut.boost)
let index = length(times) - 1
let ready_at = 0
while index >= 0
  if ready[index] < 0.5 * supply[index]
    let ready_at = 1e6 * times[index]
    break
  end
  let index = index - 1
end
let boost_before = 0
while index >= 0
  if boost[index] > boost_before
    let boost_before = boost[index]
  end
  let index = index - 1
end

echo "startup_us = $&startup"
echo "overshoot_pct = $&overshoot"
echo "ready_us = $&ready_at"
echo "boost_before_ready_v = $&boost_before"
.endc
.end
