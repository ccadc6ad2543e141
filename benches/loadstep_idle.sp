* loadstep_idle.sp : ldo_fvf undershoot and settling for a 1 uA to 5 mA load step
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit supplied

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
* The DC value is the 5 mA operating point that sets the final VOUT; the
* transient starts from idle and steps at 10 us with a 1 us edge.
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss dc 5m pwl(0 1u 10u 1u 11u 5m)

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
op
let final = v(vout)
set final = "$&final"

tran 50n 91u
let edge = 10u
let stop = 91u
let times = time
let size = length(times)
let last = times[size - 1]

* A run cut short has no settling to report
if last < stop - 1n
  echo "Error: the transient stopped at $&last s, before $&stop s"
  quit 1
end

meas tran before find v(vout) at=9.9u
meas tran lowest min v(vout) from=10u to=91u
let undershoot = 1000 * (before - lowest)

* settling: the last sample outside 3% of the final VOUT, from the start of
* the edge; a run that ends outside the band has no settling time
let final = $final
let band = 0.03 * final
let wave = v(vout)
if abs(wave[size - 1] - final) > band
  let away = 1000 * (wave[size - 1] - final)
  echo "Error: VOUT ends $&away mV from its final value, outside the 3% band"
  quit 1
end
let index = size - 1
let settling = 0
while index >= 0
  if abs(wave[index] - final) > band
    let settling = 1e6 * (times[index] - edge)
    break
  end
  let index = index - 1
end
if settling < 0
  let settling = 0
end
echo "undershoot_mv = $&undershoot"
echo "settling_us = $&settling"
let final_v = final
echo "final_v = $&final_v"
.endc
.end
