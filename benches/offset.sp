lufhr8 offset bench: baseband differential output offset of one mismatch sample, LO running
* The whole IP with the RF pins at rest (50 ohm per side to ground through the bench balun), the LO running
* from a 1.598 GHz differential clock (40 ps edges, 50 ohm per side). Starts from a .op with lo_rst held
* (only lo7 on), releases lo_rst at 2 ns, waits tsettle = 45 ns (measured, below), and averages the DC of
* each of the four output pairs over 2 LO cycles (45 to 50.01 ns). benches/offset_post.py prints each pair's
* offset and offset_mv, the worst magnitude of the four, after the guards of every whole-IP deck, settledness
* among them (each pair's means over the two cycles within 0.1 mV).
* Settling, measured: `signoff sim signoff/lufhr8.toml offset --corner tt --samples 2 --seed 1` (extracted
* array, this deck with 70 ns of settling): after the release the differential outputs carry the common-mode
* loop's tail through mismatch, time constant ~14 ns. Against the 2-cycle mean from 70 ns, the mean from 45 ns
* is within 0.126 mV on every pair of both samples (0.085 mV from 50 ns, 0.18 mV from 40 ns), and offset_mv
* moves 5.198 -> 5.155 mV (sample 10001) and 3.397 -> 3.344 mV (10002); the cycle-to-cycle drift at 45 ns is
* 0.024 mV at most, under the 0.1 mV guard. (With the first circuit's buffers the tail was ~22 ns and 70 ns
* was needed.)
* One run is one mismatch sample (the row's samples = 20 draws them). Cost: about 430 MOS (the mixer's 433) over 50 ns.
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
* and a 5 ps cap (before/after pairs at tt and ff_cold in doc/design-notes.md)
.options reltol=1e-3 method=trap
.control
set wr_singlescale
set wr_vecnames
* settled by tsettle (measured: see the header); the DC is averaged over the 2 LO cycles after it
* (offset_post.py reads window.txt)
let tsettle = 45e-9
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
