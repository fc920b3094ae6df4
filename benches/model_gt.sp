* model bench, block run 2 (benches/model.py): the tca with its bias, each t node held at the b nodes' DC level vb
* (the .param the bench gives, from block run 1) through a 0 V sense source: the short-circuit node gm g_t,i at
* 403.5 MHz from each node's own pin (rfp for 0..3, rfn for 4..7), to gt.txt.
.include netlist/tca.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrfp sp 0 dc 0 ac 0.5
Rsp sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rsn sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Vt0 t0 tq 0
Vt1 t1 tq 0
Vt2 t2 tq 0
Vt3 t3 tq 0
Vt4 t4 tq 0
Vt5 t5 tq 0
Vt6 t6 tq 0
Vt7 t7 tq 0
Vtq tq 0 {vb}

.control
set wr_singlescale
ac lin 1 403.5meg 403.5meg
wrdata gt.txt real(-i(vt0)/v(rfp)) imag(-i(vt0)/v(rfp)) real(-i(vt1)/v(rfp)) imag(-i(vt1)/v(rfp)) real(-i(vt2)/v(rfp)) imag(-i(vt2)/v(rfp)) real(-i(vt3)/v(rfp)) imag(-i(vt3)/v(rfp)) real(-i(vt4)/v(rfn)) imag(-i(vt4)/v(rfn)) real(-i(vt5)/v(rfn)) imag(-i(vt5)/v(rfn)) real(-i(vt6)/v(rfn)) imag(-i(vt6)/v(rfn)) real(-i(vt7)/v(rfn)) imag(-i(vt7)/v(rfn))
.endc
