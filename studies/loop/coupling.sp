* coupling.sp : ldo_fvf open-loop response of the gate, FB and OTA output to VIN
* ngspice -b, with the models, {vdd}, {iload}, {hold} and the ldo_fvf subcircuit supplied

.param iload = 5m
.param hold = 0

* ------------------------------------------------------------------ supplies
vin    vin 0 dc {vdd} ac 1
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* ------------------------------------------------------------------ loop opened
* SENSE follows VOUT at DC and is held at AC, so the operating point is the
* regulated one. With hold = 1 FB is held at AC as well, which leaves the OTA
* output only the paths that bypass FB.
lopen  vout sense 1meg
copen  sense vss 1
cfb    xdut.fb vss {1e-18 + hold}

* ------------------------------------------------------------------ block
xdut   vin vss vref vout sense fast ldo_fvf

.control
op
let error = 100 * (v(vout) / 1.2 - 1)
echo "vout_err_pct = $&error"
if abs(error) > 3
  echo "Error: VOUT is $&error % from 1.2 V at the operating point, so the loop does not regulate"
  quit 1
end

ac lin 1 100k 100k
let fb = v(xdut.fb) / v(vin)
let amp = v(xdut.xea.amp) / v(vin)
let gate = v(xdut.gate) / v(vin)
let out = v(vout) / v(vin)
let fb_re = real(fb)
let fb_im = imag(fb)
let amp_re = real(amp)
let amp_im = imag(amp)
let gate_re = real(gate)
let gate_im = imag(gate)
let vout_re = real(out)
let vout_im = imag(out)
echo "fb_re = $&fb_re"
echo "fb_im = $&fb_im"
echo "amp_re = $&amp_re"
echo "amp_im = $&amp_im"
echo "gate_re = $&gate_re"
echo "gate_im = $&gate_im"
echo "vout_re = $&vout_re"
echo "vout_im = $&vout_im"
.endc
.end
