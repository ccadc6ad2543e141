* block_rest.sp : detector rest margin inside ldo_fvf at zero load
* ngspice -b, with the models, {vdd} and the ldo_fvf subcircuit supplied

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 0

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m

* ------------------------------------------------------------------ block
xdut   vin vss vref vout vout fast ldo_fvf

* ------------------------------------------------------------------ margin
* The comparator node is then held at half of VIN through rhold, so the sink
* and the source are read at one drain voltage. rhold is open for the
* quiescent current.
vhold  hold 0 {vdd / 2}
rhold  xdut.cmp hold 1e15

.control
op
let iq = -1e6 * i(vin)
echo "iq_ua = $&iq"

alter rhold = 1e-3
op
let sink = 1e9 * abs(@m.xdut.xdetector.xmos.xa_0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_9.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_10.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_13.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_14.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_15.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_16.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_17.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_18.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdetector.xmos.xa_19.msky130_fd_pr__nfet_01v8[id])
let source = 1e9 * abs(@m.xdut.xdetector.xmos.xb_0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_5.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_6.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_7.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_8.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_9.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_10.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_11.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_12.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_13.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_14.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_15.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_16.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_18.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdetector.xmos.xb_19.msky130_fd_pr__pfet_01v8[id])
let margin = ln(sink / source)
echo "rest_margin = $&margin"
echo "sink_na = $&sink"
echo "source_na = $&source"
.endc
.end
