* noise bench, ring deck: the whole IP with the LO running (the switch ring that frozen switches can't show).
* The RF pins at rest behind 50 ohm; at t_step a small current steps the local reference of buffer 0 up and
* of buffer 4 down (their vrefl nodes), in opposite senses (bench currents of step A). Writes ring.txt: the
* four output pairs' and b0 - b4's differential voltages and lo0 on a linearized time grid.
* benches/noise.py completes it: signoff's header and cells, the parent blocks, the whole-IP stimulus
* (benches/stimulus.inc: supply, enable, lo_rst release, clock, output loads), .param step t_step t_edge, and
* .csparam t_stop (s).
Rs_p rfp 0 50
Rs_n rfn 0 50
Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8
Istep0 0 xdut.xcore.xp0.x1.vrefl PWL(0 0 {t_step} 0 {t_edge} {step})
Istep4 0 xdut.xcore.xp0.x2.vrefl PWL(0 0 {t_step} 0 {t_edge} {-step})
.save v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n) v(xdut.xcore.b0) v(xdut.xcore.b4) v(xdut.lo0)
* step control as in the mixer deck: trapezoidal, reltol 1e-3 and a 15 ps cap; KLU as in the mixer deck (a
* transient: the .noise decks keep the default solver)
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 5p $&t_stop 0 15p
linearize
wrdata ring.txt v(ip)-v(in) v(o45p)-v(o45n) v(qp)-v(qn) v(o135p)-v(o135n) v(xdut.xcore.b0)-v(xdut.xcore.b4) v(xdut.lo0)
.endc
