* pair.sp : input offset of eapair and eapair_lvt at equal drain voltages
* ngspice -b, with the models, {vdd} and the eapair and eapair_lvt subcircuits supplied
*
* offset = V(GB) - V(GA) at balance (equal drain currents), in mV. A positive
* offset means that B is the stronger device.

.param itail = 60n
.param vref = 0.6
.param vdrain = 0.4
* transresistance of the balance loop: gate B rises by rt times (I(B) - I(A))
.param rt = 1e11

* ------------------------------------------------------------------ supplies
vdd    vdd 0 {vdd}

* ------------------------------------------------------------------ eapair
itaila vdd sa {itail}
vgaa   gaa 0 {vref}
vdrna  drna 0 {vdrain}
vdaa   daa drna 0
vdba   dba drna 0
bgba   gba 0 v = {vref} + {rt} * (i(vdba) - i(vdaa))
xa     daa dba gaa gba sa vdd eapair

* ------------------------------------------------------------------ eapair_lvt
itaill vdd sl {itail}
vgal   gal 0 {vref}
vdrnl  drnl 0 {vdrain}
vdal   dal drnl 0
vdbl   dbl drnl 0
bgbl   gbl 0 v = {vref} + {rt} * (i(vdbl) - i(vdal))
xl     dal dbl gal gbl sl vdd eapair_lvt

.control
op
let off = 1000 * (v(gba) - v(gaa))
let offl = 1000 * (v(gbl) - v(gal))
echo "offset_mv = $&off"
echo "offset_lvt_mv = $&offl"
echo "vs_v = $&v(sa)"
echo "vs_lvt_v = $&v(sl)"
.endc
.end
