lufhr8 start-up bench: the bias with its real loads, three start events and the sequencer's
* Schematic bench. Loads: four cbpair (8 cbuf, 4 boost amplifiers with their common-mode loops, 4 cmfb) on
* every bias line, and at itca the TCA with its header (netlist/tca.spice), RF pins at rest through 50 ohm, its
* nodes on the switch core held in phase 7 (the reset state of the LO) with the buffer inputs of the pairs.
* The start-up leg's current is read from its device, @n.xb.xmsu.nsg13_lv_nmos[ids] (schematic
* device name; the bias is not drawn).
* Events: (1) vdd ramps 0 -> {vdd} in 1 us from t = 0, en tied to vdd through 1 kohm;
* (2) en falls at 4 us, rises at 5 us (supply steady); (3) en falls at 8 us for 50 ns, rises
* at 8.05 us. en edges 1 ns, from a 1 kohm source, through switch S1 (10 mohm) until 11 us.
* (4) The sequencer: at 11 us en passes to the sequencer lufhr8_seq (its RTL, rtl/lufhr8_seq.sv, in
* Icarus through XSPICE d_cosim; compiled into this run's folder by the .control block), through the
* kit's standard-cell buffer sg13g2_buf_1 (two inverters) on vdd and switch S2. The sequencer is reset
* from 0 to 50 ns and idles (wake low, en low: the IP goes off at 11 us); vdd falls to 0 from
* 11 to 11.1 us, and ramps 0 -> {vdd} in 1 us from 11.5 us, when wake rises with a 16 MHz reference
* running from 11.3 us (first edge 11.331 us). The sequencer then raises en (2-3 reference cycles, plus
* the cosim's 1 ns delay) and releases lo_rst 40 cycles later (2.5 us); ready follows 2 cycles after.
* The run ends at 14.4 us.
* The sequencer's lo_rst (it leaves the cosim inverted) is read after a kit inverter sg13g2_inv_1 on the
* always-on 1.2 V; its reference runs inside Icarus (benches/seq_cosim.sv), costing the solver no breakpoints.
* The b nodes' common mode of each pair against vbref, (v(b_j) + v(b_j+4))/2 - v(vbref), is written beside the
* currents: each pair's boost amplifier holds it at vbref by its own common-mode loop, and an event has settled only
* once all four are within 5 mV (startup_post.py).
* Written for startup_post.py: startup.txt (time, i(itca), i(pairs' supply), i(start-up leg), then the four pairs'
* common-mode errors) and startup_seq.txt (the three currents, v(en), the sequencer's lo_rst, then the four errors).
.include netlist/cbpair.spice
.include netlist/tca.spice
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
Vdd   vdd  0 pwl(0 0 1u {vdd} 11u {vdd} 11.1u 0 11.5u 0 12.5u {vdd})
Vddp  vddp 0 pwl(0 0 1u {vdd} 11u {vdd} 11.1u 0 11.5u 0 12.5u {vdd})
Ven   ens  0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0 8.05u 0 8.051u {vdd})
Ren   ens  enr 1k
* en's driver: the 1 kohm source until 11 us, then the sequencer's buffer
Vsel  sel  0 pwl(0 0 11u 0 11.001u 1)
S1    enr  en  0 sel swlow
S2    enq  en  sel 0 swhigh
.model swlow  sw vt=-0.5 vh=0.1 ron=0.01 roff=1e10
.model swhigh sw vt=0.5 vh=0.1 ron=0.01 roff=1e10
* the sequencer (benches/seq_cosim.sv: its 16 MHz reference runs inside Icarus while ref_on is high):
* reference on, power-on reset and wake as 1.2 V logic of the always-on domain
Von   ona   0 pwl(0 0 11.3u 0 11.3001u 1.2)
Vrstn rstna 0 pwl(0 0 50n 0 50.1n 1.2)
Vwake wakea 0 pwl(0 0 11.5u 0 11.5001u 1.2)
Aadc  [ona rstna wakea] [ond rstnd waked] seqadc
.model seqadc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
Aseq  [ond rstnd waked] [end lorstnd readyd] seqrtl
.model seqrtl d_cosim simulation="ivlng" sim_args=["seq.vvp"]
Adac  [end lorstnd readyd] [enl lorstna ready_seq] seqdac
.model seqdac dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
Xenb  enq enl vdd 0 sg13g2_buf_1
* the sequencer's lo_rst (it leaves inverted) through a kit inverter of the always-on 1.2 V logic
Vao   vao 0 1.2
Xlri  lo_rst_seq lorstna vao 0 sg13g2_inv_1
XB    en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Vit   hd itca 0
Xtca  rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 hd vdd 0 tca
Rsp   rfp 0 50
Rsn   rfn 0 50
Xsw   t0 t1 t2 t3 t4 t5 t6 t7 i0p i1p i2p i3p i0n i1n i2n i3n 0 0 0 0 0 0 0 lo7 0 swcore
Vlo7  lo7 0 pwl(0 0 1u {vdd} 11u {vdd} 11.1u 0 11.5u 0 12.5u {vdd})
XP0   i0p i0n o0p o0n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP1   i1p i1n o1p o1n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP2   i2p i2n o2p o2n vbn vbp vbpc vbref vcmref vddp 0 cbpair
XP3   i3p i3n o3p o3n vbn vbp vbpc vbref vcmref vddp 0 cbpair
.save time i(vit) i(vddp) @n.xb.xmsu.nsg13_lv_nmos[ids] v(en) v(lo_rst_seq) v(vbref)
.save v(i0p) v(i0n) v(i1p) v(i1n) v(i2p) v(i2n) v(i3p) v(i3n)
.control
set num_threads=1
* XSPICE devices make ngspice cut trtol from 7 to 1 (a quarter more timepoints in events 1-3): kept at 7
set xtrtol=7
shell iverilog -g2012 -o seq.vvp -s lufhr8_seq_cosim $ROOT/benches/seq_cosim.sv $ROOT/rtl/lufhr8_seq.sv
tran 2n 14.4u 0 5n uic
let iit = i(vit)
let ipairs = -i(vddp)
let isu = @n.xb.xmsu.nsg13_lv_nmos[ids]
let ven = v(en)
let vlo = v(lo_rst_seq)
let ecm0 = (v(i0p)+v(i0n))/2 - v(vbref)
let ecm1 = (v(i1p)+v(i1n))/2 - v(vbref)
let ecm2 = (v(i2p)+v(i2n))/2 - v(vbref)
let ecm3 = (v(i3p)+v(i3n))/2 - v(vbref)
wrdata startup.txt iit ipairs isu ecm0 ecm1 ecm2 ecm3
wrdata startup_seq.txt iit ipairs isu ven vlo ecm0 ecm1 ecm2 ecm3
echo "startup deck done"
.endc
.end
