tca_array bench: the drawn array's node gm through the HR model, and its own output capacitance C_o
* tca (netlist/tca.spice: header, Cin, R_f, Cout) around the array that signoff gives (the extracted
* layout in signoff/tca_array.toml), into the switch core held in LO phase 0 (lo0 at vdd: node i feeds
* b_(8-i) mod 8), the real current-buffer pairs (cbpair: cbuf, cmfb) on the b nodes and the real bias
* block (itca, the buffer bias lines, vbref, vcmref). RF from a balanced source, 50 ohm per side. The tca runs from its
* own supply source Vtca (header diode and mirror alone), whose .op current goes to tca_op.txt for the post's guard
* (design law 11); each output pin carries the next stage's 200 fF.
* .ac at 403.5 MHz and at 1206.5 MHz (one sweep, with 2009.5 MHz): node i's complex gm is the AC current that leaves its
* buffer pair's input (the switch current, read through a 0 V probe in series with b_(8-i) mod 8) over
* the AC voltage of its own RF pin (rfp for nodes 0..3, rfn for 4..7).
* benches/array_post.py reads the files and prints the figures (hr3_db, node gm, ratio errors).
* The array's own C_o and device gm, mismatch off, are the merge bench's (benches/merge.py).
.include netlist/swcore.spice
.include netlist/cbuf.spice
.include netlist/boost.spice
.include netlist/cmfb.spice
.include netlist/bias.spice
.include netlist/tca.spice
.include netlist/cbpair.spice

Vtca vddt 0 {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrfp sp 0 dc 0 ac 0.5
Rsp sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rsn sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vddt 0 tca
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
Cl_ip ip 0 200f
Cl_in in 0 200f
Cl_45p o45p 0 200f
Cl_45n o45n 0 200f
Cl_qp qp 0 200f
Cl_qn qn 0 200f
Cl_135p o135p 0 200f
Cl_135n o135n 0 200f

.control
set num_threads=1
set wr_singlescale
op
let itca = -i(vtca)*1e3
echo "itca_op_ma = $&itca" > tca_op.txt
* node gm from the pins at 403.5, 1206.5 (and 2009.5) MHz: phase 0, node i into b_(8-i) mod 8 (probe Vp of that b)
ac lin 3 403.5e6 2009.5e6
wrdata gm.txt real(i(vp0)/v(rfp)) imag(i(vp0)/v(rfp)) real(i(vp7)/v(rfp)) imag(i(vp7)/v(rfp)) real(i(vp6)/v(rfp)) imag(i(vp6)/v(rfp)) real(i(vp5)/v(rfp)) imag(i(vp5)/v(rfp)) real(i(vp4)/v(rfn)) imag(i(vp4)/v(rfn)) real(i(vp3)/v(rfn)) imag(i(vp3)/v(rfn)) real(i(vp2)/v(rfn)) imag(i(vp2)/v(rfn)) real(i(vp1)/v(rfn)) imag(i(vp1)/v(rfn))
.endc
.end
