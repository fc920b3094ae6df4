phasegen bench -- LO phase order, spacing, overlap and edges after lo_rst release at 4 instants and by the sequencer
* The phasegen (schematic) drives the real switch core (cell swcore, 4 wide + 4 narrow gates per lo
* line) plus an estimated 10 fF of wire per lo line. Switch sources b0..b7 sit at 0.3 V (the current
* buffers' input level); the t nodes are held near 0.3 V through the switches (one is always on).
* Clock: the whole-IP decks' 1.598 GHz clock (benches/clock.inc: tanh edges, 32 ps 10-90 %, 50 ohm per side).
* lo_rst is held high from the start (flops start from reset, the .op included), then released at
* one of 4 instants of one ck period, where order and spacing can go wrong: 2 ps before and after the ck edge as
* seen on the phasegen's internal ck net (2657.5 ps, clkp mid-swing + 29.4 ps receiver delay, schematic at tt);
* 2 ps before and after the instant where the first synchroniser flop's capture flips from one ck edge
* to the next (trel 3206.2 ps, found by bisection to 0.4 ps on single-release runs of this deck, schematic at tt,
* dffr retimer flops: the first lo0 rise moves from 4766.0 ps to 4766.0 + 625.8 ps between 3206.0 and 3206.4 ps).
* Away from these two instants the flops capture with time to spare, and a release there repeats one of the two
* outcomes (with the earlier PULSE clock: four more releases at tck/5 steps from the ck edge gave the first lo0 at
* one instant, 0 order errors and 2.4 ps spacing, as the first three here; schematic at tt, not run at the other
* corners). The instants are
* the same at every corner (the flip point moves with the corner). A fifth release is the sequencer's:
* lufhr8_seq's RTL (rtl/lufhr8_seq.sv) in Icarus through XSPICE d_cosim (benches/seq_cosim.sv) drives lo_rst
* through the kit's standard-cell inverter sg13g2_inv_1 on its own {vdd} supply (so the phasegen's power is
* still read alone). The RTL is compiled into the run's folder by the .control block with a 0.4 ns reference
* and a 3-cycle wait, so that its release falls inside the run (about 2.9 ns, between the ck edge and the flip
* point above); the phasegen sees only the edge that the sequencer's lo_rst flop makes through the inverter.
* One transient per release (alterparam + reset; the sequencer's run last, as d_cosim's Icarus runs once in an
* ngspice process: the netlist holds it only while seqrel = 1), each to 8.6 ns: one LO cycle after the first lo0
* rise (the ninth rise came at 7.9 ns at tt and 8.04 ns at ss_hot and ss_cold after the latest release; a record
* that ends before it counts order errors); the first and second LO cycles after a release gave the same
* spacings and overlaps within 0.05 ps (schematic at tt, 11.5 ns runs).
* Each writes phasegen_relK.dat (time, lo_rst, lo0..lo7, phasegen supply current), read by phasegen_post.py.
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice

.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.param trel = 2.6261n
.param seqrel = 0

* supplies: the phasegen on its own source, so its power is measured alone
Vpg vpg 0 {vdd}
* clock: the whole-IP decks' (benches/clock.inc), first rising mid-swing at 125 ps, then every period
.param tclk0 = 125p
.include benches/clock.inc
.if (seqrel == 0)
* lo_rst: high, falling 50 % crossing at trel (50 ps ramp), through 50 ohm
Vrst rst_s 0 pwl(0 {vdd} {trel-25p} {vdd} {trel+25p} 0)
Rrst rst_s lo_rst 50
.else
* lo_rst from the sequencer: reset until 50 ps, wake from 0.1 ns, its reference from 0.15 ns (first edge at
* 0.35 ns); en at the third edge, lo_rst at the sixth (2.35 ns) plus the cosim's 0.5 ns delay
Vrstn rstna 0 pwl(0 0 50p 0 60p 1.2)
Vwake wakea 0 pwl(0 0 100p 0 110p 1.2)
Von   ona   0 pwl(0 0 150p 0 160p 1.2)
Aadc  [ona rstna wakea] [ond rstnd waked] seqadc
.model seqadc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
Aseq  [ond rstnd waked] [end lorstnd readyd] seqrtl
.model seqrtl d_cosim simulation="ivlng" sim_args=["seq.vvp"] delay=0.5n
* the sequencer's lo_rst leaves inverted (seq_cosim.sv): a kit inverter on its own {vdd} supply makes lo_rst
Adac  [lorstnd] [lorstna] seqdac
.model seqdac dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
Vlg  vlg 0 {vdd}
Xri  lo_rst lorstna vlg 0 sg13g2_inv_1
.endif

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
* XSPICE devices make ngspice cut trtol from 7 to 1: kept at 7, as in the other four runs
set xtrtol=7
shell iverilog -g2012 -o seq.vvp -s lufhr8_seq_cosim -Plufhr8_seq_cosim.T_REF_NS=0.4 -Plufhr8_seq_cosim.T_WAIT_NS=1 $ROOT/benches/seq_cosim.sv $ROOT/rtl/lufhr8_seq.sv
save v(lo_rst) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) vpg#branch
let k = 0
* release instants (see the header): ck edge -2, +2 ps; flip point -2, +2 ps
foreach tr 2.6555e-9 2.6595e-9 3.2042e-9 3.2082e-9
  alterparam trel = $tr
  reset
  tran 1p 8.6n 0 5p
  wrdata phasegen_rel{$&k}.dat v(lo_rst) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) vpg#branch
  echo "release $&k at $tr written"
  let k = k + 1
end
* the sequencer's release
alterparam seqrel = 1
reset
tran 1p 8.6n 0 5p
wrdata phasegen_rel4.dat v(lo_rst) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) vpg#branch
echo "release 4 (the sequencer's) written"
.endc
.end
