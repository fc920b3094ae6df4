* noise bench, frozen RF deck: the TCA with the bias that feeds its header, into the switch core held in
* LO phase ph (lo_ph high: node ph feeds b0, node ph + 4 feeds b4), each b node held at 0.3 V through a
* noiseless 1 ohm (the buffers' virtual ground, as the white-noise paper assumes). The coupling capacitors
* block the RF noise at the IF, so it is read at 403.5 MHz, where commutation takes it to the output:
* .ac of |i(b0) - i(b4)| per volt of the balanced source (h.txt), .noise of the differential current
* (out.txt) and each device's share of it (devs.txt).
* benches/noise.py completes it: signoff's header and cells, the parent blocks, and .param ph = 0..7.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrfp sp 0 dc 0 ac 0.5
Rs_p sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rs_n sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
Vlo0 lo0 0 {(ph == 0) * vdd}
Vlo1 lo1 0 {(ph == 1) * vdd}
Vlo2 lo2 0 {(ph == 2) * vdd}
Vlo3 lo3 0 {(ph == 3) * vdd}
Vlo4 lo4 0 {(ph == 4) * vdd}
Vlo5 lo5 0 {(ph == 5) * vdd}
Vlo6 lo6 0 {(ph == 6) * vdd}
Vlo7 lo7 0 {(ph == 7) * vdd}
* the b nodes at the buffers' input level: 1 ohm senses, noiseless, to 0.3 V
Rg0 b0 g0 1 noisy=0
Vg0 g0 0 0.3
Rg1 b1 g1 1 noisy=0
Vg1 g1 0 0.3
Rg2 b2 g2 1 noisy=0
Vg2 g2 0 0.3
Rg3 b3 g3 1 noisy=0
Vg3 g3 0 0.3
Rg4 b4 g4 1 noisy=0
Vg4 g4 0 0.3
Rg5 b5 g5 1 noisy=0
Vg5 g5 0 0.3
Rg6 b6 g6 1 noisy=0
Vg6 g6 0 0.3
Rg7 b7 g7 1 noisy=0
Vg7 g7 0 0.3
.control
set wr_singlescale
ac lin 1 403.5meg 403.5meg
let hmag = mag(v(b0)-v(b4))
wrdata h.txt hmag
noise v(b0,b4) vrfp lin 1 403.5meg 403.5meg 1
setplot noise1
wrdata out.txt onoise_spectrum
print all > devs.txt
.endc
