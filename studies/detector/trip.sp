* trip.sp : detector trip on a SENSE ramp, a flat SENSE or a VIN step
* ngspice -b; trip.py puts the models, .temp, cells and case parameters ahead of this body

* ------------------------------------------------------------------ supplies
vin    vin 0 pwl(0 {vin0} {tstart} {vin0} {tstart + 1u} {vin1})
vss    vss 0 0
vsense sense 0 pwl(0 1.2 {tstart} 1.2 {tstop} {1.2 - slope * (tstop - tstart)})

* ------------------------------------------------------------------ bias
* Each diode takes 1 nA at 27 C and the nominal res_xhigh_po sheet resistance
* (2000 Ohm/sq), scaled by T and by the corner's sheet resistance as a PTAT
* reference on that resistor would be. The sheet resistance is the kit's own
* corner parameter, so models without it stop the run.
bpbias vbp vss i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xpdiode vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4
bnbias vin vbn i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16

* ------------------------------------------------------------------ filter and detector
* READY is held at VIN and FAST at VSS, as in use after start-up.
xfvf   sense c vbn vbp vin vss fvf
xdet   c vbp out out vin vss boost vin vss detector

* ------------------------------------------------------------------ wiring
cout   out vss {cout}
cnode  c vss {cnode}

.csparam tstop = {tstop}

.control
tran 10n $&tstop 0 20n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(sense) v(vin) v(out) v(boost) v(c)
.endc
.end
