* nodes bench of chopamp: the core's node voltages at the operating point of the ac bench
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}

vsupply vdd 0 {supply}
vground vss 0 0
vclk clk 0 0
venable chop_en 0 0
vinp inp 0 {common_mode}

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* the DC loop of the ac bench, which sets the output at its level
ecopy copy 0 out 0 1
vshift copy shifted {output_level - common_mode}
rfeedback shifted inn 1e9
cfeedback inn 0 1

* With clk held, the clock generator's slave latches have no defined state. These ties select
* the state that clk edges with chop_en low reach, as in the ac bench.
rdivider_tie xdut.xclock.div_s vdd 1k
rsync_tie xdut.xclock.sync_s vss 1k

.control
op
let fold_v = v(xdut.xcore.fold_r)
let sink_v = v(xdut.xcore.sink_r)
let load_v = v(xdut.xcore.load_r)
let source_v = v(xdut.xcore.source_r)
let mirror_v = v(xdut.xcore.mirror)
let tail_v = v(xdut.xcore.tail)
let ngate_v = v(xdut.xcore.ngate_r)
let pgate_v = v(xdut.xcore.pgate_r)
let out_v = v(out)
echo "fold_v = $&fold_v"
echo "sink_v = $&sink_v"
echo "load_v = $&load_v"
echo "source_v = $&source_v"
echo "mirror_v = $&mirror_v"
echo "tail_v = $&tail_v"
echo "ngate_v = $&ngate_v"
echo "pgate_v = $&pgate_v"
echo "out_v = $&out_v"
.endc
.end
