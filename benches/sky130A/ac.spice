* ac bench of chopamp: open-loop gain and phase, the loop closed for DC through a level shift and a large RC
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}

vsupply vdd 0 {supply}
vground vss 0 0
vclk clk 0 0
venable chop_en 0 0
vinp inp 0 dc {common_mode} ac 1

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* The output cannot sit at the input common mode, so the DC feedback shifts it down by the
* difference before the RC. The RC pole lies near 1e-10 Hz, far below the sweep.
ecopy copy 0 out 0 1
vshift copy shifted {output_level - common_mode}
rfeedback shifted inn 1e9
cfeedback inn 0 1

* With clk held, the slave latches of the clock generator keep whatever the operating point
* gives them, and ngspice may settle them at their metastable point with every chopper open.
* These ties select the state that clk edges with chop_en low reach (divider output high,
* synchronizer output low). They carry no current in that state.
rdivider_tie xdut.xclock.div_s vdd 1k
rsync_tie xdut.xclock.sync_s vss 1k

.control
op

* phase 1 check
let supply_v = v(vdd)
let ph1_v = v(xdut.ph1)
let ph2_v = v(xdut.ph2)
if ph1_v < 0.9 * supply_v or ph2_v > 0.1 * supply_v
  echo "the choppers are not held in phase 1: ph1 $&ph1_v V, ph2 $&ph2_v V"
  quit 1
end

let vout_v = v(out)
echo "vout_v = $&vout_v"

ac dec 100 1 10g
let gain_curve = db(v(out))
let phase_curve = 180 / pi * cph(v(out))
let gain_db = gain_curve[0]
let phase_start = phase_curve[0]
echo "gain_db = $&gain_db"
echo "phase at 1 Hz: $&phase_start degrees"

* An output out of phase with inp at 1 Hz has no margins to read.
if abs(phase_start) > 45
  echo "the output is not in phase with inp at 1 Hz, so no margins are read"
  quit 1
end

* Crossings are interpolated on log frequency between neighbouring points. Measure statements
* are avoided because they print their own results as figures.
let points = length(frequency)
let decade = log10(real(frequency))
let decade_low = decade[0,points-2]
let decade_high = decade[1,points-1]
let gain_low = gain_curve[0,points-2]
let gain_high = gain_curve[1,points-1]
let phase_low = phase_curve[0,points-2]
let phase_high = phase_curve[1,points-1]

* first fall through 0 dB
let falls = gain_low gt 0 and gain_high le 0
let share = gain_low / ((gain_low - gain_high) * falls + (not falls))
let at = (decade_low + share * (decade_high - decade_low)) * falls + 1e3 * (not falls)
let first = vecmin(at)
let crossings = mean(falls) * (points - 1)
echo "falls through 0 dB: $&crossings"
if first > 100
  echo "the gain never falls through 0 dB, so there is no unity-gain frequency"
  quit 1
end
let pick = at eq first
let phase_ugb = mean((phase_low + share * (phase_high - phase_low)) * pick) * (points - 1)
let ugb_mhz = 10^first / 1e6
let pm_deg = 180 + phase_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"

* gain margin at the first reach of -180 degrees
let reaches = phase_low gt -180 and phase_high le -180
let share = (phase_low + 180) / ((phase_low - phase_high) * reaches + (not reaches))
let at = (decade_low + share * (decade_high - decade_low)) * reaches + 1e3 * (not reaches)
let first = vecmin(at)
if first < 100
  let pick = at eq first
  let gm_db = -mean((gain_low + share * (gain_high - gain_low)) * pick) * (points - 1)
  let f180_mhz = 10^first / 1e6
  echo "phase reaches -180 degrees at $&f180_mhz MHz"
else
  echo "the phase stays above -180 degrees up to 10 GHz, so the gain margin is printed as 999 dB"
  let gm_db = 999
end
echo "gm_db = $&gm_db"
quit
.endc
.end
