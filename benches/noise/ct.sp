* noise bench, node capacitance deck: the TCA with its bias into the switch core with every switch off, the
* RF pins at rest behind 50 ohm, the t and b nodes held at the b nodes' level vb through 1 Gohm and 0 V;
* 1 A AC into t1 (a 29-unit node), then into t0 (a 12-unit node), a millionth of their reactance at
* 403.5 MHz: C_t = Im(1/v) / w of each (ct.txt: C_t1 C_t0, F).
* benches/noise.py completes it: signoff's header and cells, the parent blocks, and .param vb.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Rs_p rfp 0 50
Rs_n rfn 0 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 0 0 0 0 0 0 0 0 0 swcore
Rh0 t0 h 1G
Rh1 t1 h 1G
Rh2 t2 h 1G
Rh3 t3 h 1G
Rh4 t4 h 1G
Rh5 t5 h 1G
Rh6 t6 h 1G
Rh7 t7 h 1G
Vb0 b0 h 0
Vb1 b1 h 0
Vb2 b2 h 0
Vb3 b3 h 0
Vb4 b4 h 0
Vb5 b5 h 0
Vb6 b6 h 0
Vb7 b7 h 0
Vh h 0 {vb}
Iin1 0 t1 dc 0 ac 1
Iin0 0 t0 dc 0 ac 0
.control
set wr_singlescale
ac lin 1 403.5meg 403.5meg
let c1 = imag(1/v(t1))/(2*pi*403.5e6)
set c1 = "$&c1"
alter Iin1 ac = 0
alter Iin0 ac = 1
ac lin 1 403.5meg 403.5meg
let c0 = imag(1/v(t0))/(2*pi*403.5e6)
echo "$c1 $&c0" > ct.txt
.endc
