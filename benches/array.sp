tca_array bench: the drawn array's node gm through the HR model, and its own output capacitance C_o
* tca (netlist/tca.spice: header, Cin, R_f, Cout) around the array that signoff gives (the extracted
* layout in signoff/tca_array.toml), into the switch core held in LO phase 0 (lo0 at vdd: node i feeds
* b_(8-i) mod 8), the real current-buffer pairs (cbpair: cbuf, cmfb) on the b nodes and the real bias
* block (itca, the buffer bias lines, vbref, vcmref). RF from a balanced source, 50 ohm per side.
* .op, then .ac at 403.5 MHz and at 1206.5 MHz: node i's complex gm is the AC current that leaves its
* buffer pair's input (the switch current, read through a 0 V probe in series with b_(8-i) mod 8) over
* the AC voltage of its own RF pin (rfp for nodes 0..3, rfn for 4..7).
* Probe copy of the array (Xpa, the same extracted cell) for C_o and the unit's own gm: each gate held at
* its self-biased DC through 10 Mohm from its drain and AC-grounded (or driven) through 1 F, each drain
* AC-grounded (or driven) through 1 F, vt copied from the tca rail through a 1 Mohm / 1 F filter. With the
* drains driven (one node at a time, 1 V) and the gates at AC ground, Im(Y_o)/w is the array's own C_o
* (drain junctions, Cgd, o wiring and its coupling; without Cout and R_f, which tca adds); with the gates
* driven and the drains at AC ground, Re(i_o) is the node's device gm.
* benches/array_post.py reads the files and prints the figures (hr3_db, node gm, ratio errors, C_o).
.include netlist/swcore.spice
.include netlist/cbuf.spice
.include netlist/cmfb.spice
.include netlist/bias.spice
.include netlist/tca.spice
.include netlist/cbpair.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrfp sp 0 dc 0 ac 0.5
Rsp sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rsn sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xsw t0 t1 t2 t3 t4 t5 t6 t7 c0 c1 c2 c3 c4 c5 c6 c7 lo0 0 0 0 0 0 0 0 0 swcore
Vlo0 lo0 0 {vdd}
* 0 V probes between the switch core and the buffer inputs
Vp0 c0 b0 0
Vp1 c1 b1 0
Vp2 c2 b2 0
Vp3 c3 b3 0
Vp4 c4 b4 0
Vp5 c5 b5 0
Vp6 c6 b6 0
Vp7 c7 b7 0
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Xq0 b0 b4 ip in vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xq1 b1 b5 o45p o45n vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xq2 b2 b6 qp qn vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xq3 b3 b7 o135p o135n vbn vbp vbpc vbref vcmref vdd 0 cbpair

* probe copy of the array
Rvf xtca.vt vtf 1meg
Cvf vtf 0 1
Evt vt2 0 vtf 0 1
Xpa pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 po0 po1 po2 po3 po4 po5 po6 po7 vt2 0 tca_array
Rb0 po0 pg0 10meg
Rb1 po1 pg1 10meg
Rb2 po2 pg2 10meg
Rb3 po3 pg3 10meg
Rb4 po4 pg4 10meg
Rb5 po5 pg5 10meg
Rb6 po6 pg6 10meg
Rb7 po7 pg7 10meg
Cg0 pg0 ga0 1
Cg1 pg1 ga1 1
Cg2 pg2 ga2 1
Cg3 pg3 ga3 1
Cg4 pg4 ga4 1
Cg5 pg5 ga5 1
Cg6 pg6 ga6 1
Cg7 pg7 ga7 1
Vga0 ga0 0 dc 0 ac 0
Vga1 ga1 0 dc 0 ac 0
Vga2 ga2 0 dc 0 ac 0
Vga3 ga3 0 dc 0 ac 0
Vga4 ga4 0 dc 0 ac 0
Vga5 ga5 0 dc 0 ac 0
Vga6 ga6 0 dc 0 ac 0
Vga7 ga7 0 dc 0 ac 0
Co0 po0 oa0 1
Co1 po1 oa1 1
Co2 po2 oa2 1
Co3 po3 oa3 1
Co4 po4 oa4 1
Co5 po5 oa5 1
Co6 po6 oa6 1
Co7 po7 oa7 1
Voa0 oa0 0 dc 0 ac 0
Voa1 oa1 0 dc 0 ac 0
Voa2 oa2 0 dc 0 ac 0
Voa3 oa3 0 dc 0 ac 0
Voa4 oa4 0 dc 0 ac 0
Voa5 oa5 0 dc 0 ac 0
Voa6 oa6 0 dc 0 ac 0
Voa7 oa7 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
let vt = v(xtca.vt)
let vbnode = v(b0)
echo "vt_v = $&vt"
echo "vb_v = $&vbnode"
* node gm from the pins: phase 0, node i into b_(8-i) mod 8 (probe Vp of that b); gm_i = i(Vp) / v(pin)
ac lin 1 403.5e6 403.5e6
wrdata gm1.txt real(i(vp0)/v(rfp)) imag(i(vp0)/v(rfp)) real(i(vp7)/v(rfp)) imag(i(vp7)/v(rfp)) real(i(vp6)/v(rfp)) imag(i(vp6)/v(rfp)) real(i(vp5)/v(rfp)) imag(i(vp5)/v(rfp)) real(i(vp4)/v(rfn)) imag(i(vp4)/v(rfn)) real(i(vp3)/v(rfn)) imag(i(vp3)/v(rfn)) real(i(vp2)/v(rfn)) imag(i(vp2)/v(rfn)) real(i(vp1)/v(rfn)) imag(i(vp1)/v(rfn))
ac lin 1 1206.5e6 1206.5e6
wrdata gm3.txt real(i(vp0)/v(rfp)) imag(i(vp0)/v(rfp)) real(i(vp7)/v(rfp)) imag(i(vp7)/v(rfp)) real(i(vp6)/v(rfp)) imag(i(vp6)/v(rfp)) real(i(vp5)/v(rfp)) imag(i(vp5)/v(rfp)) real(i(vp4)/v(rfn)) imag(i(vp4)/v(rfn)) real(i(vp3)/v(rfn)) imag(i(vp3)/v(rfn)) real(i(vp2)/v(rfn)) imag(i(vp2)/v(rfn)) real(i(vp1)/v(rfn)) imag(i(vp1)/v(rfn))
* probe copy: RF off; device gm (gates driven, drains at AC ground): current out of each drain
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vga0[acmag] = 1
alter @vga1[acmag] = 1
alter @vga2[acmag] = 1
alter @vga3[acmag] = 1
alter @vga4[acmag] = 1
alter @vga5[acmag] = 1
alter @vga6[acmag] = 1
alter @vga7[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata pgm.txt real(i(voa0)) imag(i(voa0)) real(i(voa1)) imag(i(voa1)) real(i(voa2)) imag(i(voa2)) real(i(voa3)) imag(i(voa3)) real(i(voa4)) imag(i(voa4)) real(i(voa5)) imag(i(voa5)) real(i(voa6)) imag(i(voa6)) real(i(voa7)) imag(i(voa7))
alter @vga0[acmag] = 0
alter @vga1[acmag] = 0
alter @vga2[acmag] = 0
alter @vga3[acmag] = 0
alter @vga4[acmag] = 0
alter @vga5[acmag] = 0
alter @vga6[acmag] = 0
alter @vga7[acmag] = 0
* C_o: one drain driven at a time (1 V), the others and every gate at AC ground: Y_o = -i(Voa)
alter @voa0[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co0.txt real(-i(voa0)) imag(-i(voa0))
alter @voa0[acmag] = 0
alter @voa1[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co1.txt real(-i(voa1)) imag(-i(voa1))
alter @voa1[acmag] = 0
alter @voa2[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co2.txt real(-i(voa2)) imag(-i(voa2))
alter @voa2[acmag] = 0
alter @voa3[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co3.txt real(-i(voa3)) imag(-i(voa3))
alter @voa3[acmag] = 0
alter @voa4[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co4.txt real(-i(voa4)) imag(-i(voa4))
alter @voa4[acmag] = 0
alter @voa5[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co5.txt real(-i(voa5)) imag(-i(voa5))
alter @voa5[acmag] = 0
alter @voa6[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co6.txt real(-i(voa6)) imag(-i(voa6))
alter @voa6[acmag] = 0
alter @voa7[acmag] = 1
ac lin 1 403.5e6 403.5e6
wrdata co7.txt real(-i(voa7)) imag(-i(voa7))
.endc
.end
