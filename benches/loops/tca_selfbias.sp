* Loop: TCA self-bias of node 0 (12 units), broken at the gate end of R_f,0.
* The tca of netlist/tca.spice as it stands, with its real loads: the pins behind the 50 ohm sources, the t nodes into
* the swcore with lo0 held on, the b nodes on the real buffer pairs (cbpair), itca from the real bias block. The break
* is made by loops.py (directive below): tca_brk is tca with R_f,0's gate end moved from g0 to node y, and g0, y added
* as its last two ports.
* Break: between the gate g0 and the R_f,0 end (node y). Middlebrook double injection: a series
* voltage vinj (g0 = y + vinj) and a shunt current iinj into g0, two .ac runs;
*   Tv = -v(y)/v(g0) with vinj on,  Ti = i_y/i_x ratio with iinj on,  T = (Tv Ti - 1)/(Tv + Ti + 2),
* T > 0 at low frequency for this negative-feedback loop. Writes loop.txt: freq re(T) freq im(T).
* loops-break tca XRF0 2 y
.include netlist/tca.spice
.include netlist/cbpair.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
vrfp sp 0 dc 0 ac 0
rsp sp rfp 50
vrfn sn 0 dc 0 ac 0
rsn sn rfn 50
xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 g0 y tca_brk
vinj g0 y dc 0 ac 0
iinj 0 g0 dc 0 ac 0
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
