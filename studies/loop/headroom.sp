* headroom.sp : ldo_fvf voltage across every tail, sink and cascode of scheme D
* ngspice -b, with the models, {vdd}, {iload}, {boost} and the ldo_fvf subcircuit supplied

.param iload = 5m
.param boost = 1

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 {boost * vdd}

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

.control
op
let error = 100 * (v(vout) / 1.2 - 1)
echo "vout_err_pct = $&error"
let ota_tail = v(vin) - v(xdut.tail)
let sink_a = v(xdut.xea.da)
let sink_b = v(xdut.xea.db)
let cascode_a = v(xdut.xea.amp) - v(xdut.xea.da)
let cascode_b = v(xdut.xea.xloads.mx) - v(xdut.xea.db)
let driver_tail = v(vin) - v(xdut.xea.xdriver.dt)
let pullup = v(vin) - v(xdut.gate)
let gate = v(xdut.gate)
let boost_on = v(xdut.boost)
echo "ota_tail_v = $&ota_tail"
echo "sink_a_v = $&sink_a"
echo "sink_b_v = $&sink_b"
echo "cascode_a_v = $&cascode_a"
echo "cascode_b_v = $&cascode_b"
echo "driver_tail_v = $&driver_tail"
echo "pullup_v = $&pullup"
echo "gate_v = $&gate"
echo "boost_v = $&boost_on"
.endc
.end
