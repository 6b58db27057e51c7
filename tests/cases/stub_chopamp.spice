* stub chopamp of ideal elements, with a planted input current from inp to inn
.subckt chopamp vdd vss inp inn out clk chop_en

* gain of 1e4 with a pole at 2.7 kHz, about 27 MHz of unity-gain frequency
egain raw 0 inp inn 1e4
rpole raw slow 1k
cpole slow 0 58.9n

* output about half the supply at zero input
elevel level 0 vdd 0 0.5
eout out level slow 0 1

* planted input current
iplant inp inn 1u

* phase 1 while chop_en is low, phase 2 while it is high
bph1 ph1 0 v = v(vdd) - v(chop_en)
eph2 ph2 0 chop_en 0 1

Xcore vdd vss stub_core
Xclock vdd vss stub_clock
.ends chopamp

* inner nodes that the benches probe or tie
.subckt stub_core vdd vss
efold fold_r 0 vdd 0 0.25
eload load_r 0 vdd 0 0.75
.ends stub_core

.subckt stub_clock vdd vss
rdivider div_s 0 1meg
rsync sync_s 0 1meg
.ends stub_clock
