* cap.sp : cap_ratio capacitances from the shared bottom plate
* ngspice -b, with the models, {vdd} and the cap_ratio subcircuit supplied

* ------------------------------------------------------------------ drive
* BOT carries the AC drive; each top plate returns to ground through its
* own sense source, so each current is that capacitor to the bottom plate.
vbot   bot 0 dc 0 ac 1
vsa    topa 0 dc 0
vsb    topb 0 dc 0

* ------------------------------------------------------------------ array
xdut   topa topb bot cap_ratio

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let ca = mag(i(vsa)) / omega
let cb = mag(i(vsb)) / omega
* nominal ratio of B to A
let ratio = 4
let err = 100 * (cb / (ratio * ca) - 1)
let total = 1e12 * (ca + cb)
let capa = 1e12 * ca
echo "cap_ratio_err_pct = $&err"
echo "ctot_pf = $&total"
echo "ca_pf = $&capa"
.endc
.end
