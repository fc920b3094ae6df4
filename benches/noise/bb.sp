* noise bench, frozen baseband deck: the analog core (hrmcore: tca, swcore, bias, the four buffer pairs) with
* the LO lines held in phase ph, the RF pins at rest behind 50 ohm, each output pin loaded by the next stage
* (200 fF). At 1 MHz: the b-node level (vb.txt, .op), the transimpedance |Z_T| from a differential current
* into b0 - b4 to the I output (z.txt, .ac), the I output's noise (bb.txt: buffers, loads, CMFB, bias) and
* each device's share (devs.txt), and the differential noise at b0 - b4 (cb.txt).
* benches/noise.py completes it: signoff's header and cells, the parent blocks, and .param ph = 0..7.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Rs_p rfp 0 50
Rs_n rfn 0 50
Xcore rfp rfn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 en ip in qp qn o45p o45n o135p o135n vdd 0 hrmcore
Vlo0 lo0 0 {(ph == 0) * vdd}
Vlo1 lo1 0 {(ph == 1) * vdd}
Vlo2 lo2 0 {(ph == 2) * vdd}
Vlo3 lo3 0 {(ph == 3) * vdd}
Vlo4 lo4 0 {(ph == 4) * vdd}
Vlo5 lo5 0 {(ph == 5) * vdd}
Vlo6 lo6 0 {(ph == 6) * vdd}
Vlo7 lo7 0 {(ph == 7) * vdd}
Iz_p 0 xcore.b0 dc 0 ac 0.5
Iz_n 0 xcore.b4 dc 0 ac -0.5
Cl_ip ip 0 200f
Cl_in in 0 200f
Cl_qp qp 0 200f
Cl_qn qn 0 200f
Cl_o45p o45p 0 200f
Cl_o45n o45n 0 200f
Cl_o135p o135p 0 200f
Cl_o135n o135n 0 200f
.control
set wr_singlescale
op
let vb = v(xcore.b0)
echo "$&vb" > vb.txt
ac lin 1 1meg 1meg
let zmag = mag(v(ip)-v(in))
wrdata z.txt zmag
noise v(ip,in) iz_p lin 1 1meg 1meg 1
setplot noise1
wrdata bb.txt onoise_spectrum
print all > devs.txt
noise v(xcore.b0,xcore.b4) iz_p lin 1 1meg 1meg
setplot noise2
wrdata cb.txt onoise_spectrum
.endc
