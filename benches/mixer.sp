lufhr8 mixer bench: the whole IP, three tones in one transient
* Wanted tone 403.5 MHz (IF 4 MHz), 3fLO + 8 MHz = 1206.5 MHz (IF 8 MHz), 5fLO + 12 MHz = 2009.5 MHz
* (IF 12 MHz), all driven at once from 50 ohm per side through the bench balun (ideal antiphase halves of
* each tone). fLO = 399.5 MHz from a 1.598 GHz differential clock, 32 ps edges (10-90 %), 50 ohm per side.
* The deck starts from a .op with lo_rst held (only lo7 on), releases lo_rst at 2 ns, settles, and
* writes the pins, the outputs and the LO lines over a window of 250 ns (whole periods of 4, 8 and
* 12 MHz). benches/mixer_post.py reads them: pin tones by least-squares fit at their own frequencies,
* outputs by DFT bins, the buffers' response H(4, 8, 12 MHz) from the .ac below, and the guards.
* Cost: about 440 MOS over 360 ns.
.include netlist/tca.spice
.include netlist/cbpair.spice
.include netlist/divider.spice
.include netlist/retimer.spice
.include netlist/phasegen.spice
.include netlist/hrmcore.spice
.include netlist/lufhr8.spice

.param arf = 0.7m     $ differential amplitude of the wanted tone at the source (open circuit): its own third IF
+                      $ harmonic lands in the HR5 product's 12 MHz bin and falls 3 dB a dB of level; at 0.7 mV it
+                      $ stays 20 dB under the HR5 product (design law 12; runs in doc/design-notes.md)
.param arf_h = 4m     $ the 3fLO and 5fLO tones' amplitude: each HR is referred to its own tone's pin amplitude, and at
+                      $ 4 mV their products stand well above the transient's numerical floor (~0.1-0.3 uV)
.param tstart = 110n   $ window start: LO released at 2 ns; the outputs' start-up tail (Q: 6.6 mV at 20 ns, time constant
+                      $ ~17 ns) is within the 20 uV settledness guard from ~110 ns (doc/design-notes.md)
.param tstop = 360n   $ 250 ns window: whole periods of 4, 8 and 12 MHz

* Supply, enable, lo_rst release at 2 ns, the 1.598 GHz clock and the 200 fF output loads
.include benches/stimulus.inc

* RF: bench balun, 50 ohm per side; each side carries half of each tone, in antiphase
Vw_p s1p 0 SIN(0 {arf/2} 403.5e6 0 0 0)
V3_p s2p s1p SIN(0 {arf_h/2} 1206.5e6 0 0 0)
V5_p s3p s2p SIN(0 {arf_h/2} 2009.5e6 0 0 0)
Rs_p s3p rfp 50
Vw_n s1n 0 SIN(0 {arf/2} 403.5e6 0 0 180)
V3_n s2n s1n SIN(0 {arf_h/2} 1206.5e6 0 0 180)
V5_n s3n s2n SIN(0 {arf_h/2} 2009.5e6 0 0 180)
Rs_n s3n rfn 50

Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8

* AC-only probe currents into the I buffers' inputs (zero in the transient): the buffers' response H(f)
Iac_p 0 xdut.xcore.b0 dc 0 ac 0.5u
Iac_n 0 xdut.xcore.b4 dc 0 ac -0.5u

.save v(rfp) v(rfn) v(ip) v(in) v(qp) v(qn) i(vdd)
.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

* step control: trapezoidal integration, reltol 1e-3 and a 15 ps cap in place of the header's gear, 1e-4 and a
* 5 ps cap: 0.39x the CPU of the 5 ps run at tt; HR5 within 0.18 dB of it (before/after pairs at tt and ff_cold
* in doc/design-notes.md); KLU, ngspice's other sparse solver: the same timepoints and iterations, ~9 % less CPU
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
op
let iq_op = -i(vdd)*1e3
echo "iq_op_ma = $&iq_op" > guard_op.txt
ac lin 3 4e6 12e6
wrdata hbuf.txt real(v(ip)-v(in)) imag(v(ip)-v(in))
tran 5p 360n 0 15p
rusage all
linearize
wrdata pins.txt v(rfp) v(rfn)
wrdata outs.txt v(ip) v(in) v(qp) v(qn)
wrdata los.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
wrdata supply.txt -i(vdd)
.endc
.end
