lufhr8 offset bench: baseband differential output offset of one mismatch sample, LO running
* The whole IP with the RF pins at rest (50 ohm per side to ground through the bench balun), the LO running
* from a 1.598 GHz differential clock (32 ps edges, 10-90 %, 50 ohm per side). Starts from a .op with lo_rst held
* (only lo7 on), releases lo_rst at 2 ns, waits tsettle = 35 ns (measured, below), and averages the DC of
* each of the four output pairs over 2 LO cycles (35 to 40.01 ns). benches/offset_post.py prints each pair's
* offset and offset_mv, the worst magnitude of the four, after the guards of every whole-IP deck, settledness
* among them (each pair's means over the two cycles within 0.1 mV), and each pair's input DC, the mean of
* v(b_j) - v(b_j+4) over the same window (vb_*_mv: the boost amplifier's input offset as the LO runs).
* Settling, measured: `signoff sim signoff/lufhr8.toml offset --corner tt --samples 2` (extracted array, seeds 1
* and 2), the same run decks with 70 ns of settling and the 2-cycle means recomputed from 20 to 70 ns: after the
* release the differential outputs carry the loops' tails through mismatch (the boost amplifiers' differential and
* common-mode loops, the CMFB). Against the mean from 70 ns, the mean from 35 ns is within 0.021 mV on every pair
* of both samples (0.013 mV from 40 ns, 0.040 mV from 30 ns).
* One run is one mismatch sample (the row's samples = 20 draws them). Cost: about 440 MOS (the mixer's deck) over 40 ns.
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
.save v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
.save v(xdut.xcore.b6) v(xdut.xcore.b7)

* step control as in the mixer deck: trapezoidal, reltol 1e-3 and a 15 ps cap in place of the header's gear, 1e-4
* and a 5 ps cap (before/after pairs at tt and ff_cold in doc/design-notes.md); KLU as in the mixer deck
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
* settled by tsettle (measured: see the header); the DC is averaged over the 2 LO cycles after it
* (offset_post.py reads window.txt)
let tsettle = 35e-9
let tstop = tsettle + 2 / 399.5e6 + 0.1e-9
echo "$&tsettle $&tstop" > window.txt
op
let iq_op = -i(vdd)*1e3
echo "iq_op_ma = $&iq_op" > guard_op.txt
tran 5p $&tstop 0 15p
linearize
wrdata outs.txt v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n)
wrdata los.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
let vb0 = v(xdut.xcore.b0) - v(xdut.xcore.b4)
let vb1 = v(xdut.xcore.b1) - v(xdut.xcore.b5)
let vb2 = v(xdut.xcore.b2) - v(xdut.xcore.b6)
let vb3 = v(xdut.xcore.b3) - v(xdut.xcore.b7)
wrdata bs.txt vb0 vb1 vb2 vb3
.endc
.end
