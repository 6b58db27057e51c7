* supply bench of chopamp: average supply current with the clock running and chopping on
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}
.param period = 125n
vsupply vdd 0 {supply}
vground vss 0 0
vinp inp 0 {common_mode}

* clk at 8 MHz with 40% duty, chop_en raised after the first clk edges have reset the divider
vclk clk 0 pulse(0 {supply} 20n 1n 1n {0.4 * period - 1n} {period})
venable chop_en 0 pwl(0 0 300n 0 301n {supply})

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* a follower through an ideal level shift, so that the output sits at its level while chopping
ecopy copy 0 out 0 1
vshift copy shifted {output_level - common_mode}
rfeedback shifted inn 1k

.control
tran 1n 2.3u
meas tran idd_average avg i(vsupply) from=1.3u to=2.3u
let idd_ua = -1e6 * idd_average
echo "idd_ua = $&idd_ua"
.endc
.end
