lufhr8 offset bench: baseband differential output offset of one mismatch sample, LO running
* The whole IP with the RF pins at rest (50 ohm per side to ground through the bench balun), the LO running
* from a 1.598 GHz differential clock (32 ps edges, 10-90 %, 50 ohm per side). Starts from a .op with lo_rst held
* (only lo7 on), releases lo_rst at 2 ns, waits tsettle = 40 ns (measured, below), and averages the DC of
* each of the four output pairs over 2 LO cycles (40 to 45.01 ns). benches/offset_post.py prints each pair's
* offset and offset_mv, the worst magnitude of the four, after the guards of every whole-IP deck, settledness
* among them (each pair's means over the two cycles within 0.1 mV).
* Settling, measured: `signoff sim signoff/lufhr8.toml offset --corner C --samples 2 --seed 1` (extracted array,
* this deck with 45 ns of settling, the 2-cycle means recomputed from 35, 37, 40 ns on the same runs): after the
* release the differential outputs carry the loops' tails through mismatch (the buffers' boost loop, slow mode
* ~8.5 ns, and the common-mode loop). Against the mean from 45 ns, the mean from 40 ns is within 0.036 mV on every
* pair at tt and 0.006 mV at ff_cold (0.111 and 0.012 mV from 35 ns), offset_mv 5.2556 -> 5.2498 mV (sample
* 10001) and 3.4485 -> 3.4354 mV (10002) at tt; the cycle-to-cycle drift at 40 ns is 26 uV at most, under the
* 0.1 mV guard. (The buffers' earlier boost loop, slow mode ~15 ns, needed 45 ns; the first circuit's, 70 ns.)
* One run is one mismatch sample (the row's samples = 20 draws them). Cost: about 430 MOS (the mixer's 433) over 45 ns.
.include netlist/tca.spice
.include netlist/cbpair.spice
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice
.include netlist/hrmcore.spice
.include netlist/lufhr8.spice

* Supply, enable, lo_rst release at 2 ns, the 1.598 GHz clock and the 200 fF output loads
.include benches/stimulus.inc

* RF source at rest: 50 ohm per side
Rs_p rfp 0 50
Rs_n rfn 0 50

Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8

.save v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n) i(vdd)
.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

* step control as in the mixer deck: trapezoidal, reltol 1e-3 and a 15 ps cap in place of the header's gear, 1e-4
* and a 5 ps cap (before/after pairs at tt and ff_cold in doc/design-notes.md); KLU as in the mixer deck
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
* settled by tsettle (measured: see the header); the DC is averaged over the 2 LO cycles after it
* (offset_post.py reads window.txt)
let tsettle = 40e-9
let tstop = tsettle + 2 / 399.5e6 + 0.1e-9
echo "$&tsettle $&tstop" > window.txt
op
let iq_op = -i(vdd)*1e3
echo "iq_op_ma = $&iq_op" > guard_op.txt
tran 5p $&tstop 0 15p
linearize
wrdata outs.txt v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n)
wrdata los.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
.endc
.end
