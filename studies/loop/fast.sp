* fast.sp : ldo_fvf gate kick and dip as FAST rises and falls, for the loop study
* ngspice -b, with the models, {vdd}, {iload} and the ldo_fvf subcircuit included

.param iload = 0

* ------------------------------------------------------------------ supplies
* FAST forces the boost from 10 us to 40 us with 100 ns edges
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 pwl(0 0 10u 0 10.1u {vdd} 40u {vdd} 40.1u 0)

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
tran 20n 70u
meas tran gate_before find v(xdut.gate) at=9.9u
meas tran gate_high max v(xdut.gate) from=10u to=15u
meas tran gate_on find v(xdut.gate) at=39.9u
meas tran gate_low min v(xdut.gate) from=40u to=70u
meas tran vout_before find v(vout) at=9.9u
meas tran vout_high max v(vout) from=10u to=70u

* kick: the gate's rise as the boost asserts; dip: its fall as it drops
let kick = 1000 * (gate_high - gate_before)
let dip = 1000 * (gate_on - gate_low)
let rise = 1000 * (vout_high - vout_before)
echo "kick_mv = $&kick"
echo "dip_mv = $&dip"
echo "vout_rise_mv = $&rise"
.endc
.end
