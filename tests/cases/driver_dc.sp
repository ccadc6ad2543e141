* driver_dc.sp : gate driver of ldo_fvf following its input into 4 pF
* ngspice -b, with the models, {vdd} and the ldo_fvf_ea_driver subcircuit included

* ------------------------------------------------------------------ bias
* 10 nA into a pfet diode for VTP as the bias block gives it; the sense diode
* carries nothing, as below the tails' threshold
vin    vin 0 {vdd}
vss    vss 0 0
itp    vtp vss 10n
xtp    vtp vtp vin vin sky130_fd_pr__pfet_01v8 w=1 l=1
xsns   isns isns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1

* ------------------------------------------------------------------ driver
* The boost mirror's gates sit at VIN, as while the boost is off
vamp   amp 0 0.6
cgate  gate vss 4p
xdut   amp gate vtp isns vin vin vin vss ldo_fvf_ea_driver

.control
dc vamp 0.2 1.2 0.05
let error = abs(v(gate) - v(amp))
let follow = 1000 * vecmax(error)
echo "follow_mv = $&follow"
dc vamp 0 2 2
let bottom = 1000 * v(gate)[0]
let top = 1000 * (v(vin)[1] - v(gate)[1])
echo "gate_to_vss_mv = $&bottom"
echo "gate_to_vin_mv = $&top"
.endc
.end
