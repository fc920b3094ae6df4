* The bench clock, the one SPICE copy for every deck that runs the LO: the whole-IP decks (through stimulus.inc), the
* phasegen bench, and the edge runs of the hr_mismatch and model benches (benches/lo_edges.sp). 1.598 GHz (4 fLO,
* fLO = 399.5 MHz; model/hrm.py F_CLK in Python), clkp and clkn complementary 0..vdd through 50 ohm per side, each
* edge a tanh of 32 ps from 10 to 90 % (the 10-90 % time of 40 ps trapezoid ramps), within 0.2 % of its rail over the
* middle two thirds of each half period. Smooth edges set no breakpoints, where a PULSE pair's four corners a period
* each forced a timepoint and a cut step (doc/design-notes.md). The including deck sets .param tclk0, the time of
* clkp's first rising mid-swing; clkn crosses it there, and each crosses again every half period.
.param tclk = {1/1.598e9}

* 6.84 = 2 atanh(0.8) / (2 pi 32 ps / tclk): the slope at the mid-swing that spans 10-90 % in 32 ps
Bckp ckp_s 0 V = {vdd/2} * (1 + tanh(6.84 * sin(2*pi*(time - {tclk0})/{tclk})))
Bckn ckn_s 0 V = {vdd/2} * (1 - tanh(6.84 * sin(2*pi*(time - {tclk0})/{tclk})))
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50
