* sweep.sp : bias block on a slow DC sweep of VIN from 0 V, without the ramp's coupling
* ngspice -b; study.py puts the models, .temp, {vdd}, {fingers} and the cells ahead of this body

* Each step starts from the solution of the step before, so a zero-current
* state that the start-up branch leaves standing is followed up to {vdd}.
vin    vin 0 0
vss    vss 0 0
xbias  vbp vbn vtp ready vin vss bias

.csparam fingers = {fingers}
.csparam vdd = {vdd}
.save v(vin) v(ready) @m.xbias.xmos.xl_0.msky130_fd_pr__pfet_01v8[id]

.control
dc vin 0 $&vdd 0.01
let iref = 1e9 * fingers * abs(@m.xbias.xmos.xl_0.msky130_fd_pr__pfet_01v8[id])
set wr_singlescale
set wr_vecnames
wrdata sweep.dat iref v(ready)
.endc
.end
