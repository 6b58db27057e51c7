* chop bench of chopamp: residual offset, supply current and output window with chopping on
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}
.param source_resistance = 5k
.param shift = {output_level - common_mode}
.param period = 125n
.param max_step = 0.1n

* The offset settles to within 1 uV by 200 ns after the release, in mismatch samples and at the
* slow and fast corners alike, so the last 8 chop periods begin there.
.param release = 300n
.param finish = 2.5u
.param window = 2u

* the control block reads these as vectors
.csparam release_time = {release}
.csparam finish_time = {finish}
.csparam window_time = {window}
.csparam step_limit = {max_step}

vsupply vdd 0 {supply}
vground vss 0 0

* clk at 8 MHz with 40% duty, chop_en raised after the first clk edges have reset the divider
vclk clk 0 pulse(0 {supply} 20n 1n 1n {0.4 * period - 1n} {period})
venable chop_en 0 pwl(0 0 {release} 0 {release + 1n} {supply})

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* source
vsource src_p 0 {common_mode}
rsource_p src_p inp {source_resistance}

* The servo is a unity follower of the output, shifted down by the output level minus the common
* mode, so the loop crosses over at the amplifier's own unity-gain frequency, 23 to 34 MHz over
* the corners. It is clamped to the rails so that a loop of the wrong sign rails instead of
* running away. The shift is a parameter of its own, because braces in a B source expression are
* replaced by their text without parentheses.
bservo src_n 0 v = max(0, min({supply}, v(out) - {shift}))
rsource_n src_n inn {source_resistance}

.control
* The step stays well below the least non-overlap gap of the phases, about 0.7 ns, because a step
* near the gap misreads the chopped offset by up to a factor of 30.
tran 1n $&finish_time 0 $&step_limit

* The operating point may leave the clock generator's latches in phase 2, and the clk edges ahead
* of the release reset them. The ties of the dc bench would fight the running divider, so this
* check stands in for them.
let supply_v = v(vdd)
let held = time gt (release_time - 100e-9) and time lt release_time
let ph1_least = vecmin(v(xdut.ph1) + supply_v * (not held))
let ph2_most = vecmax(v(xdut.ph2) * held)
if ph1_least < 0.9 * supply_v or ph2_most > 0.1 * supply_v
  echo "the choppers are not held in phase 1 before the release: ph1 $&ph1_least V, ph2 $&ph2_most V"
  quit 1
end

* chopping check, after the release
let ph2_peak = vecmax(v(xdut.ph2) * (time gt release_time))
if ph2_peak < 0.9 * supply_v
  echo "the choppers never reach phase 2 after the release: ph2 $&ph2_peak V"
  quit 1
end

* trapezoidal averages over the last 8 chop periods
let points = length(time)
let start = time[0,points-2]
let width = (time[1,points-1] - start) * (start ge (finish_time - window_time))
let span = mean(width) * (points - 1)
let offset = v(src_p) - v(src_n)
let pins = v(inp) - v(inn)
let current = i(vsupply)
foreach signal offset pins current
  let values = $signal
  let average_$signal = mean((values[0,points-2] + values[1,points-1]) / 2 * width) * (points - 1) / span
end
let offset_uv = 1e6 * average_offset
let pin_offset_uv = 1e6 * average_pins
let idd_ua = -1e6 * average_current

* output ripple over the same periods
let averaged = time ge (finish_time - window_time)
let ripple_mv = 1e3 * (vecmax(v(out) - 10 * (not averaged)) - vecmin(v(out) + 10 * (not averaged)))

* room to the cascodes' source nodes, from the release to the end
let chopping = time ge release_time
let low_room_mv = 1e3 * vecmin(v(out) - v(xdut.xcore.fold_r) + 10 * (not chopping))
let high_room_mv = 1e3 * vecmin(v(xdut.xcore.load_r) - v(out) + 10 * (not chopping))

echo "offset_uv = $&offset_uv"
echo "pin_offset_uv = $&pin_offset_uv"
echo "idd_ua = $&idd_ua"
echo "ripple_mv = $&ripple_mv"
echo "low_room_mv = $&low_room_mv"
echo "high_room_mv = $&high_room_mv"
quit
.endc
.end
