* rest.sp : detector rest margin and BOOST at the zero-load operating point
* ngspice -b, with the models, {vdd} and the fvf and detector subcircuits supplied

.param vsense = 1.2

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vsense sense 0 {vsense}
vready ready 0 {vdd}
vfast  fast 0 0

* ------------------------------------------------------------------ bias
* Each diode takes 1 nA at 27 C and the nominal res_xhigh_po sheet resistance
* (2000 Ohm/sq), scaled by T and by the corner's sheet resistance as a PTAT
* reference on that resistor would be. The sheet resistance is the kit's own
* corner parameter, so models without it stop the run.
bpbias vbp vss i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xpdiode vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4
bnbias vin vbn i = 1n * (temper + 273.15) / 300.15 * 2000 / {sw_sky130_fd_pr__res_xhigh_po_rs}
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16

* ------------------------------------------------------------------ margin
* SNK and SRC are each held at half of VIN, so the two currents are read at
* one drain voltage.
xfvfa  sense ca vbn vbp vin vss fvf
xdeta  ca vbp snk src ready fast boosta vin vss detector
vsnk   half snk 0
vsrc   src half 0
vhalf  half 0 {vdd / 2}

* ------------------------------------------------------------------ rest
xfvfb  sense cb vbn vbp vin vss fvf
xdetb  cb vbp out out ready fast boost vin vss detector

.control
op
let sink = 1e9 * i(vsnk)
let source = 1e9 * i(vsrc)
let margin = ln(sink / source)
echo "rest_margin = $&margin"
echo "boost_rest_v = $&v(boost)"
echo "sink_na = $&sink"
echo "source_na = $&source"
echo "out_rest_v = $&v(out)"
.endc
.end
