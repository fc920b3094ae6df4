* Whole-IP stimulus, one copy for the mixer, offset, ring (noise) and model decks: supply and enable at vdd;
* lo_rst held high through the .op and released at 2 ns with a 50 ps edge, through 1 kohm (a logic pin);
* the 1.598 GHz differential clock as complementary squares 0..vdd, 50 ohm per side, each edge a tanh of
* 32 ps from 10 to 90 % (the 10-90 % time of the 40 ps ramps of a trapezoid), mid-swing 20 ps after t = 0 and
* every half period after, within 0.2 % of its rail over the middle two thirds of each half period. Smooth edges
* set no breakpoints, where a PULSE pair's four corners a period each forced a timepoint and a cut step (offset
* deck at tt: 3,913 -> 3,038 timepoints, 15,133 -> 12,317 iterations; pairs in doc/design-notes.md);
* each output pin loaded by the next stage's input, 200 fF (baseband filter input, estimate).
* The RF pins' sources are the deck's own (three tones in the mixer, 50 ohm at rest elsewhere).
.param tclk = {1/1.598e9}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Rrst rst_s lo_rst 1k

* 6.84 = 2 atanh(0.8) / (2 pi 32 ps / tclk): the slope at the mid-swing that spans 10-90 % in 32 ps
Bckp ckp_s 0 V = {vdd/2} * (1 + tanh(6.84 * sin(2*pi*(time - 20p)/{tclk})))
Bckn ckn_s 0 V = {vdd/2} * (1 - tanh(6.84 * sin(2*pi*(time - 20p)/{tclk})))
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

Cl_ip ip 0 200f
Cl_in in 0 200f
Cl_qp qp 0 200f
Cl_qn qn 0 200f
Cl_45p o45p 0 200f
Cl_45n o45n 0 200f
Cl_135p o135p 0 200f
Cl_135n o135n 0 200f
