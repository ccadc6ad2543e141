* mirror.sp : tailmirror current ratio at equal drain voltages
* ngspice -b, with the models, {vdd} and the tailmirror subcircuit supplied

.param iref = 15n

* ------------------------------------------------------------------ supplies
vdd    vdd 0 {vdd}
vss    vss 0 0
vref   vdd ref 0
iin    ref in {iref}

* ------------------------------------------------------------------ mirror
xdut   in out vss tailmirror

* ------------------------------------------------------------------ drain hold
* OUT follows IN through a unity buffer, so both drains sit at one voltage.
ehold  hold 0 in 0 1
vsense hold out 0

.control
op
* nominal ratio of B to A
let ratio = 4
let err = 100 * (i(vsense) / (ratio * i(vref)) - 1)
echo "ratio_err_pct = $&err"
echo "vin_v = $&v(in)"
.endc
.end
