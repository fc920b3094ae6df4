lufhr8 start-up bench: the bias with its real loads, three start events
* Schematic bench. Loads: four cbpair (8 cbuf, 4 cmfb) on every bias line, and at itca the TCA
* with its header (netlist/tca.spice), RF pins at rest through 50 ohm, its nodes on the switch core
* held in phase 7 (the reset state of the LO) with the buffer inputs of the pairs.
* The start-up leg's current is read from its device, @n.xb.xmsu.nsg13_lv_nmos[ids] (schematic
* device name; the bias is not drawn).
* Events: (1) vdd ramps 0 -> {vdd} in 1 us from t = 0, en tied to vdd through 1 kohm;
* (2) en falls at 4 us, rises at 5 us (supply steady); (3) en falls at 8 us for 50 ns, rises
* at 8.05 us. en edges 1 ns, from a 1 kohm source. The run ends at 11 us.
* Written for startup_post.py: startup.txt (time, i(itca), i(pairs' supply), i(start-up leg)).
.include netlist/cbpair.spice
.include netlist/tca.spice
Vdd   vdd  0 pwl(0 0 1u {vdd})
Vddp  vddp 0 pwl(0 0 1u {vdd})
Ven   ens  0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0 8.05u 0 8.051u {vdd})
Ren   ens  en 1k
XB    en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Vit   hd itca 0
Xtca  rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 hd vdd 0 tca
Rsp   rfp 0 50
Rsn   rfn 0 50
Xsw   t0 t1 t2 t3 t4 t5 t6 t7 i0p i1p i2p i3p i0n i1n i2n i3n 0 0 0 0 0 0 0 lo7 0 swcore
Vlo7  lo7 0 pwl(0 0 1u {vdd})
XP0   i0p i0n o0p o0n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP1   i1p i1n o1p o1n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP2   i2p i2n o2p o2n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP3   i3p i3n o3p o3n vbn vbp vbpc vbref vcmref vddp 0 cbpair
.save time i(vit) i(vddp) @n.xb.xmsu.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 2n 11u 0 5n uic
let iit = i(vit)
let ipairs = -i(vddp)
let isu = @n.xb.xmsu.nsg13_lv_nmos[ids]
wrdata startup.txt iit ipairs isu
echo "startup deck done"
.endc
.end
