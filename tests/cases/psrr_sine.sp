* psrr_sine.sp : ldo_fvf supply rejection from a 100 kHz sine on VIN
* ngspice -b, with the models, {vdd}, {iload} and the ldo_fvf subcircuit supplied

.param iload = 5m

* ------------------------------------------------------------------ supplies
vin    vin 0 dc {vdd} sin({vdd} 10m 100k 0)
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
tran 20n 60u 30u 20n
set wr_singlescale
wrdata sine.txt v(vin) v(vout)
.endc
.end
