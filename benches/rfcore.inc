* RF core fixture of the .ac block runs (benches/hr_mismatch_gm.sp, benches/model_blocks.sp): the analog core of
* netlist/hrmcore.spice with the LO held in phase 0 (lo0 at vdd: node t_i feeds b_(8-i) mod 8), built from its
* blocks at top level so that each b node sits behind a 0 V sense source Vs<j> (the current from the switch core
* into buffer j is i(vs<j>)), with hrmcore's estimated wire loads and 200 fF on each output pin (the next stage, as
* stimulus.inc gives the whole-IP decks). The TCA runs from its own supply source Vtca (header diode and mirror
* alone), the bias and buffer pairs from Vdd, so that the TCA's current is read apart (design law 11). RF from a
* balanced source, 50 ohm per side, 1 V differential AC. Two differential test currents, off unless altered: into
* b0 and out of b4 (the I pair), into b2 and out of b6 (the Q pair). Each t node held at 0.3 V through 1 Gohm.
* Outputs: o<j>p o<j>n of pair j (b_j, b_j+4): pair 0 is I, pair 2 Q.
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
Xsw t0 t1 t2 t3 t4 t5 t6 t7 bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 lo0 0 0 0 0 0 0 0 0 swcore
Vlo0 lo0 0 {vdd}
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Vs0 bs0 b0 0
Vs1 bs1 b1 0
Vs2 bs2 b2 0
Vs3 bs3 b3 0
Vs4 bs4 b4 0
Vs5 bs5 b5 0
Vs6 bs6 b6 0
Vs7 bs7 b7 0
Xp0 b0 b4 o0p o0n vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xp1 b1 b5 o1p o1n vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xp2 b2 b6 o2p o2n vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xp3 b3 b7 o3p o3n vbn vbp vbpc vbref vcmref vdd 0 cbpair

* hrmcore's estimated wire loads
.include benches/core_wires.inc

* the next stage on each output pin
Cl_o0p o0p 0 200f
Cl_o0n o0n 0 200f
Cl_o1p o1p 0 200f
Cl_o1n o1n 0 200f
Cl_o2p o2p 0 200f
Cl_o2n o2n 0 200f
Cl_o3p o3p 0 200f
Cl_o3n o3n 0 200f

* the t nodes held at 0.3 V (the b level) through 1 Gohm each (a millionth of their reactance at 403.5 MHz), so that
* a run with every switch off has an operating point
Rdc0 t0 vtd 1g
Rdc1 t1 vtd 1g
Rdc2 t2 vtd 1g
Rdc3 t3 vtd 1g
Rdc4 t4 vtd 1g
Rdc5 t5 vtd 1g
Rdc6 t6 vtd 1g
Rdc7 t7 vtd 1g
Vtd vtd 0 0.3

* differential test currents (off unless altered): the I pair's and the Q pair's transimpedance
Izi_p 0 b0 dc 0 ac 0
Izi_n 0 b4 dc 0 ac 0
Izq_p 0 b2 dc 0 ac 0
Izq_n 0 b6 dc 0 ac 0
