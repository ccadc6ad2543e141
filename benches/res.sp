* res.sp : res_divider tap ratio and total resistance
* ngspice -b, with the models and the res_divider subcircuit supplied
*
* The divider sits on the LDO output, not on {vdd}, so HI is held at VOUT.

.param vout = 1.2

* ------------------------------------------------------------------ supply
vhi    hi 0 {vout}
vss    vss 0 0

* ------------------------------------------------------------------ divider
xdut   hi tap 0 vss res_divider

.control
op
* T1 follows 16 of the 32 segments
let nominal = 0.5
let err = 100 * (v(tap) / v(hi) / nominal - 1)
let total = v(hi) / (-i(vhi)) / 1e6
echo "ratio_err_pct = $&err"
echo "r_total_mohm = $&total"
.endc
.end
