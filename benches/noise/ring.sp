* noise bench, ring deck: the whole IP with the LO running (the switch ring that frozen switches can't show), the
* RF pins at rest behind 50 ohm. At t_step a differential step of +-step/2 appears in series with the two inputs of
* pair 0's boost amplifier (an input-referred differential offset of that amplifier, where its own noise sits): the
* amplifier drives b0 - b4 to follow it, and the ring carries that to all four output pairs. Writes ring.txt: the
* four output pairs' and b0 - b4's differential voltages and lo0 on a linearized time grid.
* The IP is built from its blocks here (as netlist/lufhr8.spice, netlist/hrmcore.spice and netlist/cbpair.spice join
* them, with their estimated wire loads), so that the step sources can sit between b0, b4 and the amplifier's inputs
* (a0p, a0n); tests/test_noise_ring.py holds this deck's wire loads to those files.
* benches/noise.py completes it: signoff's header and cells, the parent blocks, the whole-IP stimulus
* (benches/stimulus.inc: supply, enable, lo_rst release, clock, output loads), .param step t_step t_edge, and
* .csparam t_stop (s).
Rs_p rfp 0 50
Rs_n rfn 0 50
Xpg clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 phasegen
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
* pair 0 from its blocks, the step in series with its amplifier's inputs
X01 b0 ip g0p vcp0 vbn vbpc vdd 0 cbuf
X02 b4 in g0n vcp0 vbn vbpc vdd 0 cbuf
Vstep_p a0p b0 PWL(0 0 {t_step} 0 {t_edge} {step/2})
Vstep_n a0n b4 PWL(0 0 {t_step} 0 {t_edge} {-step/2})
X0A a0p a0n g0p g0n vbn vbp vbref vdd 0 boost
X0RLp ip ct0 0 rsil w=1u l=72u b=9
X0RLn in ct0 0 rsil w=1u l=72u b=9
X0CLp ip 0 cap_cmim w=14u l=14u
X0CLn in 0 cap_cmim w=14u l=14u
X0CM ct0 vcmref vcp0 vbn vdd 0 cmfb
Xp1 b1 b5 o45p o45n vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xp2 b2 b6 qp qn vbn vbp vbpc vbref vcmref vdd 0 cbpair
Xp3 b3 b7 o135p o135n vbn vbp vbpc vbref vcmref vdd 0 cbpair
* the estimated wire loads of netlist/hrmcore.spice (benches/core_wires.inc, included by benches/noise.py) and of
* netlist/lufhr8.spice (the LO lines)
Cw_lo0 lo0 0 10f
Cw_lo1 lo1 0 10f
Cw_lo2 lo2 0 10f
Cw_lo3 lo3 0 10f
Cw_lo4 lo4 0 10f
Cw_lo5 lo5 0 10f
Cw_lo6 lo6 0 10f
Cw_lo7 lo7 0 10f
.save v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n) v(b0) v(b4) v(lo0)
* step control as in the mixer deck: trapezoidal, reltol 1e-3 and a 15 ps cap; KLU as in the mixer deck (a
* transient: the .noise decks keep the default solver)
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 5p $&t_stop 0 15p
linearize
wrdata ring.txt v(ip)-v(in) v(o45p)-v(o45n) v(qp)-v(qn) v(o135p)-v(o135n) v(b0)-v(b4) v(lo0)
.endc
