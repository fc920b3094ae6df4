* model bench, the transistors' run (benches/model.py): the whole IP with the wanted tone alone, 403.5 MHz (IF 4 MHz),
* from 50 ohm per side at the mixer bench's level (the .param arf the bench gives, read from benches/mixer.sp), on the
* whole-IP stimulus (benches/stimulus.inc: LO released at 2 ns) and the mixer deck's step control (trapezoidal,
* reltol 1e-3, a 15 ps cap, KLU), to the .param tstop the bench gives. Writes guard_op.txt (the quiescent current with
* lo_rst held), tran_pins.txt, tran_outs.txt and tran_los.txt (linearized on 5 ps).
.include netlist/tca.spice
.include netlist/cbpair.spice
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice
.include netlist/hrmcore.spice
.include netlist/lufhr8.spice
.include benches/stimulus.inc

Vw_p sp 0 SIN(0 {arf/2} 403.5e6 0 0 0)
Rs_p sp rfp 50
Vw_n sn 0 SIN(0 {arf/2} 403.5e6 0 0 180)
Rs_n sn rfn 50
Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8
.save v(rfp) v(rfn) v(ip) v(in) v(qp) v(qn) i(vdd)
.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
.options reltol=1e-3 method=trap klu
.tran 5p {tstop} 0 15p

.control
set wr_singlescale
set wr_vecnames
op
let iq_op = -i(vdd)*1e3
echo "iq_op_ma = $&iq_op" > guard_op.txt
run
rusage all
linearize
wrdata tran_pins.txt v(rfp) v(rfn)
wrdata tran_outs.txt v(ip) v(in) v(qp) v(qn)
wrdata tran_los.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
.endc
