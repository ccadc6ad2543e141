* loop.sp : ldo_fvf loop gain by voltage injection between VOUT and SENSE
* ngspice -b, with the models, {vdd}, {iload}, {boost} and the ldo_fvf subcircuit supplied

.param iload = 1m
.param boost = 0

* ------------------------------------------------------------------ supplies
vin    vin 0 {vdd}
vss    vss 0 0
vref   vref 0 0.6
vfast  fast 0 {boost * vdd}

* ------------------------------------------------------------------ load
cout   vout esr 1u
resr   esr vss 15m
iload  vout vss {iload}

* ------------------------------------------------------------------ probe
* SENSE sees the divider and the FVF's Ccap, megaohms and picofarads, against
* VOUT's 1 uF, so a series source between them opens the loop for AC alone.
vprobe sense vout dc 0 ac 1

* ------------------------------------------------------------------ block
xdut   vin vss vref vout sense fast ldo_fvf

.control
op
let error = 100 * (v(vout) / 1.2 - 1)
echo "vout_err_pct = $&error"
let gate = v(xdut.gate)
echo "gate_v = $&gate"

* No margin is taken where the loop does not regulate
if abs(error) > 3
  echo "Error: VOUT is $&error % from 1.2 V at the operating point, so the loop does not regulate"
  quit 1
end

ac dec 20 1m 100meg
let loop = -v(vout) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)

* A loop that starts away from 0 deg feeds back positively at DC
let start = phase[0]
if abs(start) > 45
  echo "Error: the loop gain starts at $&start deg at 1 mHz, not near 0 deg"
  quit 1
end

* crossover: first fall of the gain through 0 dB
let size = length(gain)
let index = 0
let cross = -1
while index < size - 1
  if cross < 0
    if gain[index] >= 0
      if gain[index + 1] < 0
        let cross = index
      end
    end
  end
  let index = index + 1
end
if cross < 0
  echo "Error: the loop gain never falls through 0 dB between 1 mHz and 100 MHz"
  quit 1
end
let share = gain[cross] / (gain[cross] - gain[cross + 1])
let freq = real(frequency)
let ugf = freq[cross] * (freq[cross + 1] / freq[cross]) ^ share
let crossing = phase[cross] + share * (phase[cross + 1] - phase[cross])
let pm = 180 + crossing
let ugf_khz = ugf / 1e3
let dc_db = gain[0]

* gain margin: the gain where the phase first reaches -180 deg above the
* crossover, or the last gain of the sweep where it never does
let index = cross
let turn = -1
while index < size - 1
  if turn < 0
    if phase[index + 1] <= -180
      let turn = index + 1
    end
  end
  let index = index + 1
end
if turn < 0
  let margin = -gain[size - 1]
else
  let margin = -gain[turn]
end

meas ac t100k_db find gain at=100e3

echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "gm_db = $&margin"
echo "dc_gain_db = $&dc_db"
.endc
.end
