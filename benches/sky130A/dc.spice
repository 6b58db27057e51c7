* dc bench of chopamp: input offset with the choppers held in phase 1, at the operating point of an output servo
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}
.param source_resistance = 5k
.param servo_gain = 1000

vsupply vdd 0 {supply}
vground vss 0 0
vclk clk 0 0
venable chop_en 0 0

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* source
vsource src_p 0 {common_mode}
rsource_p src_p inp {source_resistance}

* The servo raises src_n while the output sits above its level, because inn is the inverting
* input. It is clamped to the rails so that a loop of the wrong sign rails instead of running away.
bservo src_n 0 v = max(0, min({supply}, {common_mode} + {servo_gain} * (v(out) - {output_level})))
rsource_n src_n inn {source_resistance}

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

let out_v = v(out)
let servo_v = v(src_n)
echo "output $&out_v V, servo $&servo_v V"
let offset_uv = 1e6 * (v(src_p) - v(src_n))
let pin_offset_uv = 1e6 * (v(inp) - v(inn))
echo "offset_uv = $&offset_uv"
echo "pin_offset_uv = $&pin_offset_uv"
quit
.endc
.end
