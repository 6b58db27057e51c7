* behavioural chopamp with known poles, a resonance, an input offset and a supply path
* The test sets these global parameters ahead of this file: gain, polarity, pole1_hz, pole2_hz,
* pole3_hz, resonance_hz, resonance_q, offset_v, ph1_share, ph2_share. A pole or resonance at
* 1e13 Hz is out of the way.
.subckt chopamp vdd vss inp inn out clk chop_en

* phases as fractions of the supply
eph1 ph1 0 vdd 0 {ph1_share}
eph2 ph2 0 vdd 0 {ph2_share}

* input offset, added to inp
voffset inp_shifted inp {offset_v}

* dominant pole
gdiff 0 n1 inp_shifted inn {polarity * gain / 1e3}
r1 n1 0 1k
c1 n1 0 {1 / (6.283185307 * 1e3 * pole1_hz)}

* second pole
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 {1 / (6.283185307 * 1e3 * pole2_hz)}

* resonance, series RLC
e3 n4 0 n3 0 1
r3 n4 n5 1k
l3 n5 n6 {resonance_q * 1e3 / (6.283185307 * resonance_hz)}
c3 n6 0 {1 / (resonance_q * 1e3 * 6.283185307 * resonance_hz)}

* third pole
e4 n7 0 n6 0 1
r4 n7 n8 1k
c4 n8 0 {1 / (6.283185307 * 1e3 * pole3_hz)}

* output about half the supply, which also sets the supply gain to 0.5
elevel level 0 vdd 0 0.5
eout out level n8 0 1
.ends chopamp
