* loop_parts.sp : ldo_fvf loop gain split into divider, amplifier and pass device
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit included

.param iload = 100u

vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}
vprobe sense vout dc 0 ac 1
xdut   vin vss vref vout sense fast ldo_fvf

.control
op
let gm = PASS_GM
echo "pass_gm = $&gm"
ac dec 20 1 100meg
let loop = -v(vout) / v(sense)
let divider = v(xdut.fb) / v(sense)
let amplifier = v(xdut.gate) / v(xdut.fb)
set wr_singlescale
wrdata parts.txt mag(loop) mag(divider) mag(amplifier)
.endc
.end
