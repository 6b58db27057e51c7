* psrr bench of chopamp: supply rejection at 1 kHz in the ac set-up, with the AC source moved from inp to the supply
.param supply = {vdd}
.param common_mode = 0.2
.param output_level = {0.5 * supply}

vsupply vdd 0 dc {supply} ac 0
vground vss 0 0
vclk clk 0 0
venable chop_en 0 0
vinp inp 0 dc {common_mode} ac 1

Xdut vdd vss inp inn out clk chop_en chopamp
cload out 0 2p

* The output cannot sit at the input common mode, so the DC feedback shifts it down by the
* difference before the RC. The RC pole lies near 1e-10 Hz, far below 1 kHz.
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
let out_v = v(out)
echo "output at the operating point: $&out_v V"

* differential gain, then supply gain, both open loop at 1 kHz
ac lin 1 1k 1k
let differential = mag(v(out))
alter vinp acmag = 0
alter vsupply acmag = 1
ac lin 1 1k 1k
let supply_gain = mag(v(out))

let differential_db = db(ac1.differential)
let supply_db = db(supply_gain)
echo "gain at 1 kHz: $&differential_db dB from the input, $&supply_db dB from the supply"
let psrr_db = differential_db - supply_db
echo "psrr_db = $&psrr_db"
quit
.endc
.end
