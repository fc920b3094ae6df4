* model bench, block run 1 (benches/model.py): the RF core held in LO phase 0 (benches/rfcore.inc: tca, switch core,
* the real bias and buffer pairs, each b node behind a 0 V sense source, hrmcore's wire loads, 200 fF on each output
* pin) and the model's own probes.
*   op.txt     the b nodes' DC level (V) and R_L at the corner (ohm), from a lone R_L
*   gmb.txt    at 403.5 MHz: each node's gm into its buffer, g_b,i (as the hr_mismatch bench's gm1.txt)
*   zb.txt     at 403.5 MHz: each buffer's input impedance Z_b (the buffer node i feeds), in node order
*   zt4.txt, ztf.txt  the I pair's transimpedance per 1 A of differential current into b0 - b4: at 4 MHz, and swept
*              0.1-100 MHz at 20 points a decade
*   yt.txt     at 403.5 MHz, every switch off and the pins held: each t node's output admittance Y_t,i from 1 A
*              injected into it (in antiphase on the rfn nodes, as the signal drives them)
.include benches/rfcore.inc

* each t node's output admittance with every switch off: 1 A into the nodes of rfp and out of those of rfn, as the
* signal drives them, so that the two sides' currents cancel on the shared rail vt (off in the other runs)
It0 0 t0 dc 0 ac 0
It1 0 t1 dc 0 ac 0
It2 0 t2 dc 0 ac 0
It3 0 t3 dc 0 ac 0
It4 t4 0 dc 0 ac 0
It5 t5 0 dc 0 ac 0
It6 t6 0 dc 0 ac 0
It7 t7 0 dc 0 ac 0
* a lone R_L: the pair's rsil (w = 1 um, 10 segments of 72 um), 10 mV across it at the 0.6 V output common mode
XRLm rla rlb 0 rsil w=1u l=72u b=9
Vrla rla 0 0.61
Vrlb rlb 0 0.6

.control
set wr_singlescale
op
let vb = v(b0)
let rl = 0.01/abs(i(vrlb))
echo "$&vb $&rl" > op.txt
ac lin 1 403.5meg 403.5meg
wrdata gmb.txt real(-i(vs0)/v(rfp)) imag(-i(vs0)/v(rfp)) real(-i(vs7)/v(rfp)) imag(-i(vs7)/v(rfp)) real(-i(vs6)/v(rfp)) imag(-i(vs6)/v(rfp)) real(-i(vs5)/v(rfp)) imag(-i(vs5)/v(rfp)) real(-i(vs4)/v(rfn)) imag(-i(vs4)/v(rfn)) real(-i(vs3)/v(rfn)) imag(-i(vs3)/v(rfn)) real(-i(vs2)/v(rfn)) imag(-i(vs2)/v(rfn)) real(-i(vs1)/v(rfn)) imag(-i(vs1)/v(rfn))
wrdata zb.txt real(v(b0)/i(vs0)) imag(v(b0)/i(vs0)) real(v(b7)/i(vs7)) imag(v(b7)/i(vs7)) real(v(b6)/i(vs6)) imag(v(b6)/i(vs6)) real(v(b5)/i(vs5)) imag(v(b5)/i(vs5)) real(v(b4)/i(vs4)) imag(v(b4)/i(vs4)) real(v(b3)/i(vs3)) imag(v(b3)/i(vs3)) real(v(b2)/i(vs2)) imag(v(b2)/i(vs2)) real(v(b1)/i(vs1)) imag(v(b1)/i(vs1))
alter vrfp ac = 0
alter vrfn ac = 0
alter izi_p ac = 0.5
alter izi_n ac = -0.5
ac lin 1 4meg 4meg
wrdata zt4.txt real(v(o0p)-v(o0n)) imag(v(o0p)-v(o0n))
ac dec 20 0.1meg 100meg
wrdata ztf.txt real(v(o0p)-v(o0n)) imag(v(o0p)-v(o0n))
alter izi_p ac = 0
alter izi_n ac = 0
alter vlo0 dc = 0
* the node gm is referred to the voltage at its own pin, so the output admittance is taken with the pins held
alter rsp = 1m
alter rsn = 1m
alter it0 ac = 1
alter it1 ac = 1
alter it2 ac = 1
alter it3 ac = 1
alter it4 ac = 1
alter it5 ac = 1
alter it6 ac = 1
alter it7 ac = 1
ac lin 1 403.5meg 403.5meg
wrdata yt.txt real(1/v(t0)) imag(1/v(t0)) real(1/v(t1)) imag(1/v(t1)) real(1/v(t2)) imag(1/v(t2)) real(1/v(t3)) imag(1/v(t3)) real(-1/v(t4)) imag(-1/v(t4)) real(-1/v(t5)) imag(-1/v(t5)) real(-1/v(t6)) imag(-1/v(t6)) real(-1/v(t7)) imag(-1/v(t7))
.endc
