* fvf_ac.sp : SENSE to C response of the fvf filter alone
* ngspice -b in a run folder whose corner.spice holds the models, .temp, the
* parameters vin, ibias and cload, and the fvf subcircuit (study.py writes it)

.include corner.spice

* ------------------------------------------------------------------ supplies
vin    vin 0 {vin}
vsense sense 0 dc 1.2 ac 1

* ------------------------------------------------------------------ bias
* VBP from a diode of MP1's size, so MP1 carries ibias
xbp0   vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4
xbp1   vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4
ibp    vbp 0 {ibias}
* VBN from a diode 64 times weaker than MN1, which sets B at about 3.8 VT
xbn    vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16
ibn    vin vbn {ibias}

* ------------------------------------------------------------------ filter
* cload is the gate of the detector's MN2 copy on node C
cload  c 0 {cload}
xdut   sense c vbn vbp vin 0 fvf

.control
op

* ------------------------------------------------------------------ operating point
let mn1_gm    = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[gm]
let mn1_gds   = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[gds]
let mn1_gmbs  = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[gmbs]
let mn1_id    = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[id]
let mn1_vds   = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[vds]
let mn1_vdsat = @m.xdut.xmos.xa_0.msky130_fd_pr__nfet_01v8[vdsat]
let mn2_gm    = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[gm]
let mn2_gds   = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[gds]
let mn2_id    = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[id]
let mn2_vds   = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[vds]
let mn2_vdsat = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[vdsat]
let mn2_cgg   = @m.xdut.xmos.xb_0.msky130_fd_pr__nfet_01v8[cgg]
let mp1_gds   = @m.xdut.xmos.xc_0.msky130_fd_pr__pfet_01v8[gds]
let mp1_gds   = mp1_gds + @m.xdut.xmos.xc_1.msky130_fd_pr__pfet_01v8[gds]
let mp1_id    = @m.xdut.xmos.xc_0.msky130_fd_pr__pfet_01v8[id]
let mp1_id    = abs(mp1_id + @m.xdut.xmos.xc_1.msky130_fd_pr__pfet_01v8[id])
let v_b       = v(xdut.b)
let v_c       = v(c)
let cload     = @cload[capacitance]
echo "mn1_gm = $&mn1_gm"
echo "mn1_gds = $&mn1_gds"
echo "mn1_gmbs = $&mn1_gmbs"
echo "mn1_id = $&mn1_id"
echo "mn1_vds = $&mn1_vds"
echo "mn1_vdsat = $&mn1_vdsat"
echo "mn2_gm = $&mn2_gm"
echo "mn2_gds = $&mn2_gds"
echo "mn2_id = $&mn2_id"
echo "mn2_vds = $&mn2_vds"
echo "mn2_vdsat = $&mn2_vdsat"
echo "mn2_cgg = $&mn2_cgg"
echo "mp1_gds = $&mp1_gds"
echo "mp1_id = $&mp1_id"
echo "v_b = $&v_b"
echo "v_c = $&v_c"
echo "cload = $&cload"

* ------------------------------------------------------------------ response
ac dec 50 10 10meg
let gain = mag(v(c))
let freq = real(frequency)
* SENSE drives Ccap alone, so its current over the voltage across Ccap gives Ccap
let cseen = mag(i(vsense)) / (2 * pi * freq * mag(1 - v(xdut.b)))
let ccap = cseen[0]
* highest gain and its grid frequency; study.py refines both from ac.txt
let gain_peak = vecmax(gain)
let f_peak = vecmax(freq * (gain ge gain_peak))
echo "ccap = $&ccap"
echo "gain_peak = $&gain_peak"
echo "f_peak = $&f_peak"
wrdata ac.txt gain
.endc
.end
