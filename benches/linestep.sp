* linestep.sp : ldo_fvf VOUT deviation for VIN steps between 1.6 V and 1.95 V
* ngspice -b, with the models and the ldo_fvf subcircuit supplied

* VIN steps over the whole line range, 1.6 V to 1.95 V, and back at every
* corner. The corner's {vdd} picks the end it starts from: the nearer one.
.param start = {vdd < 1.775 ? 1.6 : 1.95}
.param other = {vdd < 1.775 ? 1.95 : 1.6}
vin    vin 0 pwl(0 {start} 10u {start} 11u {other} 60u {other} 61u {start})
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss 5m

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
tran 50n 110u
meas tran before find v(vout) at=9.9u
meas tran highest max v(vout) from=10u to=110u
meas tran lowest min v(vout) from=10u to=110u
let rise = highest - before
let fall = before - lowest
let deviation = 100 * rise / 1.2
if fall > rise
  let deviation = 100 * fall / 1.2
end
echo "deviation_pct = $&deviation"
.endc
.end
