* Loop: TCA self-bias of node 0 (12 units), broken at the gate end of R_f,0.
* Node 0 is rebuilt here from the listed cell tca_array and the parts of netlist/tca.spice (its .params:
* Cin, R_f and Cout of a 12-unit node), with its real loads: Cin_0 to rfp behind the 50 ohm source,
* Cout_0 into the swcore with lo0 held on (t0 to b0), the b nodes on the real buffer pairs (cbpair),
* the header mirror fed from the real bias block (itca) and the vt decoupling as in tca. The other seven nodes are biased the same way
* (tca_array shares vt) with their own R_f, Cin and Cout, so the rail carries the full 1.25 mA.
* Break: between the gate g0 and the R_f,0 end (node y). Middlebrook double injection: a series
* voltage vinj (g0 = y + vinj) and a shunt current iinj into g0, two .ac runs;
*   Tv = -v(y)/v(g0) with vinj on,  Ti = i_y/i_x ratio with iinj on,  T = (Tv Ti - 1)/(Tv + Ti + 2),
* T > 0 at low frequency for this negative-feedback loop. Writes loop.txt: freq re(T) freq im(T).
.include netlist/tca.spice
.include netlist/cbpair.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
xhd itca itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xhm vt itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=50
xcvt vt 0 cap_cmim w=58u l=58u
vrfp sp 0 dc 0 ac 0
rsp sp rfp 50
vrfn sn 0 dc 0 ac 0
rsn sn rfn 50
xa g0 g1 g2 g3 g4 g5 g6 g7 o0 o1 o2 o3 o4 o5 o6 o7 vt 0 tca_array
* node 0, loop broken
xci0 g0 rfp cap_cmim w={tca_cin_w} l={tca_cin_w} m=12
xrf0 o0 y 0 rsil w={tca_rf12_w} l={tca_rf_l}
vinj g0 y dc 0 ac 0
iinj 0 g0 dc 0 ac 0
xco0 t0 o0 cap_cmim w={tca_cout_w} l={tca_cout_w} m=12
* nodes 1..7 closed
xci1 g1 rfp cap_cmim w={tca_cin_w} l={tca_cin_w} m=29
xrf1 o1 g1 0 rsil w={tca_rf29_w} l={tca_rf_l}
xco1 t1 o1 cap_cmim w={tca_cout_w} l={tca_cout_w} m=29
xci2 g2 rfp cap_cmim w={tca_cin_w} l={tca_cin_w} m=29
xrf2 o2 g2 0 rsil w={tca_rf29_w} l={tca_rf_l}
xco2 t2 o2 cap_cmim w={tca_cout_w} l={tca_cout_w} m=29
xci3 g3 rfp cap_cmim w={tca_cin_w} l={tca_cin_w} m=12
xrf3 o3 g3 0 rsil w={tca_rf12_w} l={tca_rf_l}
xco3 t3 o3 cap_cmim w={tca_cout_w} l={tca_cout_w} m=12
xci4 g4 rfn cap_cmim w={tca_cin_w} l={tca_cin_w} m=12
xrf4 o4 g4 0 rsil w={tca_rf12_w} l={tca_rf_l}
xco4 t4 o4 cap_cmim w={tca_cout_w} l={tca_cout_w} m=12
xci5 g5 rfn cap_cmim w={tca_cin_w} l={tca_cin_w} m=29
xrf5 o5 g5 0 rsil w={tca_rf29_w} l={tca_rf_l}
xco5 t5 o5 cap_cmim w={tca_cout_w} l={tca_cout_w} m=29
xci6 g6 rfn cap_cmim w={tca_cin_w} l={tca_cin_w} m=29
xrf6 o6 g6 0 rsil w={tca_rf29_w} l={tca_rf_l}
xco6 t6 o6 cap_cmim w={tca_cout_w} l={tca_cout_w} m=29
xci7 g7 rfn cap_cmim w={tca_cin_w} l={tca_cin_w} m=12
xrf7 o7 g7 0 rsil w={tca_rf12_w} l={tca_rf_l}
xco7 t7 o7 cap_cmim w={tca_cout_w} l={tca_cout_w} m=12
xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
xp0 b0 b4 o0p o0n vbn vbp vbpc vbref vcmref vdd 0 cbpair
xp1 b1 b5 o1p o1n vbn vbp vbpc vbref vcmref vdd 0 cbpair
xp2 b2 b6 o2p o2n vbn vbp vbpc vbref vcmref vdd 0 cbpair
xp3 b3 b7 o3p o3n vbn vbp vbpc vbref vcmref vdd 0 cbpair

.control
set num_threads=1
op
alter vinj ac=1
ac dec 20 1k 10g
let tv1 = -v(y)/v(g0)
alter vinj ac=0
alter iinj ac=1
ac dec 20 1k 10g
* i(vinj): current from g0 through vinj to y; i_y (from y into g0) = -i(vinj), i_x = i_y + 1
let iv = i(vinj)
let ti = iv/(1 - iv)
let tv = ac1.tv1
let tl = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt re(tl) im(tl)
.endc
.end
