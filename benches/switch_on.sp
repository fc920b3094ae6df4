* switch on-conductance deck: the switch core in LO phase 0 (lo0 on: t1 feeds b7 through a 29-unit node's
* switch, t0 feeds b0 through a 12-unit node's), every b node and the other switches' ends at the b nodes'
* level vb, 1 mV across the two switches; the gate lo0 at vdd - 50 mV and at vdd (a 0 V source in series with
* it swept from -50 mV to 0). Writes sw.txt, two rows, each: the gate's offset from vdd (V), the 29-unit
* switch's conductance and the 12-unit switch's (S).
* A command bench completes it with signoff's header and cells (swcore) and .param vb.
Vlo0 lo0 dip {vdd}
Vdip dip 0 0
Vb b 0 {vb}
Vt1 t1 b 1m
Vt0 t0 b 1m
Xsw t0 t1 b b b b b b b b b b b b b b lo0 0 0 0 0 0 0 0 0 swcore
.control
set wr_singlescale
dc Vdip -0.05 0 0.05
let g29 = -i(vt1)/1m
let g12 = -i(vt0)/1m
wrdata sw.txt g29 g12
.endc
