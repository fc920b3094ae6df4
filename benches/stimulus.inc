* Whole-IP stimulus, one copy for the mixer, offset, ring (noise) and model decks: supply and enable at vdd;
* lo_rst held high through the .op and released at 2 ns with a 50 ps edge, through 1 kohm (a logic pin);
* the 1.598 GHz bench clock (benches/clock.inc), clkp's first rising mid-swing at 20 ps; each output pin loaded by
* the next stage's input, 200 fF (baseband filter input, estimate).
* The RF pins' sources are the deck's own (three tones in the mixer, 50 ohm at rest elsewhere).
.param tclk0 = 20p

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Rrst rst_s lo_rst 1k

.include benches/clock.inc

Cl_ip ip 0 200f
Cl_in in 0 200f
Cl_qp qp 0 200f
Cl_qn qn 0 200f
Cl_45p o45p 0 200f
Cl_45n o45n 0 200f
Cl_135p o135p 0 200f
Cl_135n o135n 0 200f
