* startup.sp : bias block with fvf and detector on a VIN ramp from 0 V
* ngspice -b; study.py puts the models, .temp, the parameters and the cells ahead of this body

* ------------------------------------------------------------------ supplies
* The loads have their own copy of the ramp, so that i(vin) is the block's own
* current. VOUT is taken to follow VIN up to 1.2 V.
vin    vin 0 pwl(0 0 {ramp} {vdd})
vinl   vinl 0 pwl(0 0 {ramp} {vdd})
vss    vss 0 0
vsense sense 0 pwl(0 0 {ramp * sense / vdd} {sense})
vfast  fast 0 0

xbias  vbp vbn vtp ready vin vss bias

* ------------------------------------------------------------------ loads
* fvf and detector as in the LDO, with lumped wiring on C and OUT, and ten
* W 1 L 1 fingers at VTP for the tail and driver sources
xfvf   sense c vbn vbp vinl vss fvf
xdet   c vbp out out ready fast boost vinl vss detector
cnode  c vss {cnode}
cout   out vss {cout}
xtail  vss vtp vinl vinl sky130_fd_pr__pfet_01v8 w=1 l=1 m=10

.csparam fingers = {fingers}
.csparam tstop = {tstop}
.save v(vin) v(vbp) v(vbn) v(vtp) v(c) v(ready) v(boost) i(vin)
.save @m.xbias.xmos.xl_0.msky130_fd_pr__pfet_01v8[id]

.control
tran 0.5u $&tstop 0 1u
let iref = 1e9 * fingers * abs(@m.xbias.xmos.xl_0.msky130_fd_pr__pfet_01v8[id])
let isupply = -1e9 * i(vin)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) iref v(vbp) v(vbn) v(vtp) v(c) v(ready) v(boost) isupply
.endc
.end
