* driver.sp : local loop of the ldo_fvf gate driver into the pass device
* ngspice -b, with the models, {vdd}, {load}, {excess}, {boost} and the driver, pass and tails subcircuits included

.param excess = 0
.param boost = 0

* ------------------------------------------------------------------ bias
* VTP from 10 nA into a pfet diode as the bias block gives it, and ISNS from
* the sense current above the tails' threshold
vin    vin 0 {vdd}
vss    vss 0 0
itp    vtp vss 10n
xtp    vtp vtp vin vin sky130_fd_pr__pfet_01v8 w=1 l=1
isns   vin isns {excess}
xsns   isns isns vss vss sky130_fd_pr__nfet_01v8 w=1 l=1

* ------------------------------------------------------------------ boost
* The tails block switches its own reference onto BG and BGD as in the
* regulator; its OTA tail outputs end in a 1 V source and its sense input is
* left at VSS.
vboost boost 0 {boost * vdd}
vtail  tail 0 1
xtails tail vtp vss boost bg bgd vin vss ldo_fvf_tails

* ------------------------------------------------------------------ pass
* VOUT is held at 1.2 V. A slow integrator sets IN so that the pass device
* carries {load}; at the frequencies of the local loop it is open.
vhold  vout 0 1.2
vmeas  drain vout 0
vsense sense 0 0.5
xpass  gate drain sense vin ldo_fvf_pass
bint   0 ctl i = 1e-3 * (i(vmeas) - {load})
cint   ctl 0 1
rint   ctl 0 1e12
ein    in 0 ctl 0 1

* ------------------------------------------------------------------ driver
* The driver's parts, with the probe between the gate and the pair's feedback input
xpair  y dg in fbk dt vin ldo_fvf_ea_driver_pair
xmos   dg y gate pd dt isns vtp vin vss ldo_fvf_ea_driver_mos
xshare dt bg vin ldo_fvf_ea_driver_share
xpull  gate bgd vin ldo_fvf_ea_driver_pullup
xcm    y gate ldo_fvf_ea_driver_cm
vprobe fbk gate dc 0 ac 1

.control
op
echo "gate_v = $&v(gate)"
let headroom = v(vin) - v(dt)
echo "tail_headroom_v = $&headroom"
ac dec 20 1 100meg
let loop = -v(gate) / v(fbk)
set wr_singlescale
wrdata loop.txt real(loop) imag(loop)
.endc
.end
