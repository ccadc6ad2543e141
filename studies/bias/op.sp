* op.sp : operating point of the bias block, with probe fingers on its outputs
* ngspice -b; study.py puts the models, .temp, {vdd}, {fingers} and the cells ahead of this body

* ------------------------------------------------------------------ supplies
* The probes and the bench diodes have their own supply, so that i(vin) is
* the block's own current.
vin    vin 0 {vdd}
vss    vss 0 0
vprobe vinp 0 {vdd}

xbias  vbp vbn vtp ready vin vss bias

* ------------------------------------------------------------------ probes
* One finger of each kind that the other blocks mirror, drain at half of VIN
xpvbp  dbp vbp vinp vinp sky130_fd_pr__pfet_01v8 w=1 l=4
vdbp   dbp 0 {vdd / 2}
xpvtp  dtp vtp vinp vinp sky130_fd_pr__pfet_01v8 w=1 l=1
vdtp   dtp 0 {vdd / 2}

* ------------------------------------------------------------------ bench diodes
* The ideal PTAT currents of benches/rest.sp, for comparison only
bpbias vbpref vss i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xpref  vbpref vbpref vinp vinp sky130_fd_pr__pfet_01v8 w=1 l=4
bnbias vinp vbnref i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xnref  vbnref vbnref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16

* ------------------------------------------------------------------ R segment
* One segment of R alone, to read its sheet and temperature terms
vseg   seg 0 0.1
xseg   seg 0 0 sky130_fd_pr__res_high_po_0p35 l=97

.csparam fingers = {fingers}

.control
op
let iref = 1e9 * fingers * abs(@m.xbias.xmos.xl_0.msky130_fd_pr__pfet_01v8[id])
let ivbp = 1e9 * i(vdbp)
let ivtp = 1e9 * i(vdtp)
let isupply = -1e9 * i(vin)
let vsg_vbp = v(vin) - v(vbp)
let vsg_vtp = v(vin) - v(vtp)
let vsg_ref = v(vinp) - v(vbpref)
let idiode = 1e9 * abs(@m.xbias.xmos.xq_0.msky130_fd_pr__pfet_01v8[id])
let im1 = 1e9 * abs(@m.xbias.xmos.xa_0.msky130_fd_pr__nfet_01v8[id])
let im3 = 1e9 * abs(@m.xbias.xmos.xk_0.msky130_fd_pr__pfet_01v8[id])
let isink = 1e9 * abs(@m.xbias.xmos.xc_0.msky130_fd_pr__nfet_01v8[id])
let rseg = 0.1 / abs(i(vseg)) / 1e3
echo "iref_na = $&iref"
echo "ivbp_na = $&ivbp"
echo "ivtp_na = $&ivtp"
echo "vsg_vbp_v = $&vsg_vbp"
echo "vsg_vtp_v = $&vsg_vtp"
echo "vbn_v = $&v(vbn)"
echo "ready_v = $&v(ready)"
echo "supply_na = $&isupply"
echo "vsg_bench_v = $&vsg_ref"
echo "vbn_bench_v = $&v(vbnref)"
echo "vtp_diode_na = $&idiode"
echo "m1_finger_na = $&im1"
echo "m3_finger_na = $&im3"
echo "sink_finger_na = $&isink"
echo "segment_kohm = $&rseg"
echo "x_v = $&v(xbias.x)"
echo "vgn_v = $&v(xbias.xmos.vgn)"
.endc
.end
