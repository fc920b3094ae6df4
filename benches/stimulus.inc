* Whole-IP stimulus, one copy for the mixer, offset and ring (noise) decks: supply and enable at vdd;
* lo_rst held high through the .op and released at 2 ns with a 50 ps edge, through 1 kohm (a logic pin);
* the 1.598 GHz differential clock as complementary squares 0..vdd with 40 ps edges, 50 ohm per side;
* each output pin loaded by the next stage's input, 200 fF (baseband filter input, estimate).
* The RF pins' sources are the deck's own (three tones in the mixer, 50 ohm at rest elsewhere).
.param tclk = {1/1.598e9}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Rrst rst_s lo_rst 1k

Vckp ckp_s 0 PULSE(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Vckn ckn_s 0 PULSE({vdd} 0 0 40p 40p {tclk/2-40p} {tclk})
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
