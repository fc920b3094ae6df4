* LO edge run of the hr_mismatch and model benches: the phase generator (clkbuf, retimer, dividers, shapers, drivers)
* into the real switch core and 10 fF of wire per LO line (netlist/lufhr8.spice's estimate), the b nodes at 0.3 V
* (the buffers' input level), driven by the whole-IP decks' clock (benches/clock.inc). lo_rst is released at 1 ns;
* the dividers have settled by the first lo0 rise after 4 ns (benches/hr_mismatch.py SETTLE), and the run covers the
* one LO cycle from there with lo7's fall in it, at most a 5 ps step (gear, reltol 1e-4: the header's). Writes
* los.txt (time, then v(lo0)..v(lo7)), from which the benches read the 16 edge times at the switch threshold.
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice
.param tclk0 = 20p

Vdd vdd 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Rrst rst_s lo_rst 1k
.include benches/clock.inc
Xpg clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 phasegen
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
Vb0 b0 0 0.3
Vb1 b1 0 0.3
Vb2 b2 0 0.3
Vb3 b3 0 0.3
Vb4 b4 0 0.3
Vb5 b5 0 0.3
Vb6 b6 0 0.3
Vb7 b7 0 0.3
Cw0 lo0 0 10f
Cw1 lo1 0 10f
Cw2 lo2 0 10f
Cw3 lo3 0 10f
Cw4 lo4 0 10f
Cw5 lo5 0 10f
Cw6 lo6 0 10f
Cw7 lo7 0 10f
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.control
tran 5p 9.21n 0 5p
set wr_singlescale
set wr_vecnames
wrdata los.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
