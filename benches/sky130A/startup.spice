* startup bench of chopamp: supply current after a supply ramp from 0 V, with chopping on
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}
.param source_resistance = 5k
.param shift = {output_level - common_mode}
.param period = 125n
.param ramp = 10u
.param finish = 15u
.param window = 2u
.param max_step = 0.1n

* the control block reads these as vectors
.csparam finish_time = {finish}
.csparam window_time = {window}
.csparam step_limit = {max_step}

vsupply vdd 0 pwl(0 0 {ramp} {supply})
vground vss 0 0

* clk at 8 MHz with 40% duty follows the supply, so that it never exceeds it
vphase phase 0 pulse(0 1 20n 1n 1n {0.4 * period - 1n} {period})
bclk clk 0 v = v(vdd) * v(phase)

* chop_en raised when the ramp ends
venable chop_en 0 pwl(0 0 {ramp} 0 {ramp + 1n} {supply})

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* source
vsource src_p 0 {common_mode}
rsource_p src_p inp {source_resistance}

* the servo of the chop bench, clamped to the rising supply
bservo src_n 0 v = max(0, min(v(vdd), v(out) - {shift}))
rsource_n src_n inn {source_resistance}

.control
tran 1n $&finish_time 0 $&step_limit

* trapezoidal average over the last 2 us
let points = length(time)
let start = time[0,points-2]
let width = (time[1,points-1] - start) * (start ge (finish_time - window_time))
let span = mean(width) * (points - 1)
let current = i(vsupply)
let idd_ua = -1e6 * mean((current[0,points-2] + current[1,points-1]) / 2 * width) * (points - 1) / span

echo "idd_ua = $&idd_ua"
quit
.endc
.end
