* loop_inductor.sp : ldo_fvf loop gain with the loop opened by an inductor
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit included

.param iload = 1m

vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* The inductor closes the loop at DC and opens it above a millihertz; the
* source drives SENSE through the capacitor.
lbreak vout sense 1e9
cinj   sense inj 1
vinj   inj 0 dc 0 ac 1

xdut   vin vss vref vout sense fast ldo_fvf

.control
op
ac dec 20 1 100meg
let loop = -v(vout) / v(sense)
set wr_singlescale
wrdata loop.txt real(loop) imag(loop)
.endc
.end
