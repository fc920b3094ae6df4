phasegen bench -- LO phase order, spacing, overlap and edges after lo_rst release at 4 instants
* The phasegen (schematic) drives the real switch core (cell swcore, 4 wide + 4 narrow gates per lo
* line) plus an estimated 10 fF of wire per lo line. Switch sources b0..b7 sit at 0.3 V (the current
* buffers' input level); the t nodes are held near 0.3 V through the switches (one is always on).
* Clock: 1.598 GHz, clkp / clkn complementary 0 to vdd, 50 ps ramps (40 ps 10-90 %), each through 50 ohm.
* lo_rst is held high from the start (flops start from reset, the .op included), then released at
* one of 4 instants of one ck period, where order and spacing can go wrong: 2 ps before and after the ck edge as
* seen on the phasegen's internal ck net (2664.1 ps, clkp 50 % crossing + 36 ps receiver delay, read
* with the 28-MOS divider and retimer flops and not read again since);
* 2 ps before and after the instant where the first synchroniser flop's capture flips from one ck edge
* to the next (3208.1 ps: lo_rst 50 % crossing found by bisection to 1.5 ps on single-release runs of
* this deck, schematic at tt, dffr retimer flops: the first lo0 rise moves from 4767.8 ps to 4767.8 +
* 625.8 ps between 3207.3 and 3208.8 ps). Away from these two instants the flops capture with time to
* spare, and a release there repeats one of the two outcomes: four more releases at tck/5 steps from the
* ck edge (2789.5 to 3164.9 ps) gave the first lo0 at 4767.8 ps, 0 order errors and 2.4 ps spacing, as the
* first three here (schematic at tt, this deck with 8 releases; not run at the other corners). The instants are
* the same at every corner (the flip point moves with the corner). One transient per release
* (alterparam + reset); each writes
* phasegen_relK.dat (time, lo_rst, lo0..lo7, phasegen supply current), read by phasegen_post.py.
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice

.param tck = 625.782p
.param trel = 2.6261n

* supplies: the phasegen on its own source, so its power is measured alone
Vpg vpg 0 {vdd}
* clock: first rising 50 % crossing at 125 ps, then every tck
Vclkp clkp_s 0 pulse(0 {vdd} 100p 50p 50p {tck/2-50p} {tck})
Vclkn clkn_s 0 pulse({vdd} 0 100p 50p 50p {tck/2-50p} {tck})
Rclkp clkp_s clkp 50
Rclkn clkn_s clkn 50
* lo_rst: high, falling 50 % crossing at trel (50 ps ramp), through 50 ohm
Vrst rst_s 0 pwl(0 {vdd} {trel-25p} {vdd} {trel+25p} 0)
Rrst rst_s lo_rst 50

Xpg clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vpg 0 phasegen

* load: the switch core, b at 0.3 V, t free (held through the switches)
Vb vb 0 0.3
Xsw t0 t1 t2 t3 t4 t5 t6 t7 vb vb vb vb vb vb vb vb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
* estimated lo line wiring, 10 fF each
Cw0 lo0 0 10f
Cw1 lo1 0 10f
Cw2 lo2 0 10f
Cw3 lo3 0 10f
Cw4 lo4 0 10f
Cw5 lo5 0 10f
Cw6 lo6 0 10f
Cw7 lo7 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_rst) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) vpg#branch
let k = 0
* release instants (see the header): ck edge -2, +2 ps; flip point -2, +2 ps
foreach tr 2.6621e-9 2.6661e-9 3.2061e-9 3.2101e-9
  alterparam trel = $tr
  reset
  tran 1p 11.5n 0 5p
  wrdata phasegen_rel{$&k}.dat v(lo_rst) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) vpg#branch
  echo "release $&k at $tr written"
  let k = k + 1
end
.endc
.end
