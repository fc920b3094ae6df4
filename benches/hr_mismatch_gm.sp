* hr_mismatch bench, run 1 of 2 (benches/hr_mismatch.py): the node gm, the TCA's current and the I and Q pairs'
* transimpedance of one mismatch sample. The RF core held in LO phase 0 (benches/rfcore.inc: tca, switch core, the
* real bias and buffer pairs, each b node behind a 0 V sense source).
*   tca_op.txt   itca_op_ma: the TCA's own supply current at the .op (header diode and mirror), mA
*   gm<h>.txt    at 403.5, 1206.5 and 2009.5 MHz (h = 1, 3, 5: the mixer bench's three tones): the frequency, then
*                the real and imaginary part of each node's gm, g_i = -(AC current from the switch core into the
*                buffer node i feeds in phase 0) / (AC voltage at node i's own RF pin: rfp for 0..3, rfn for 4..7)
*   zti.txt, ztq.txt  at 4 MHz: the differential output of the I pair (o0p - o0n) per 1 A of differential current
*                into b0 - b4, and of the Q pair (o2p - o2n) per 1 A into b2 - b6, the RF source at rest and every
*                switch off (held in phase 0, the I pair's b nodes see 12-unit t nodes and the Q pair's 29-unit
*                ones: 0.04 deg of I/Q phase at tt with no mismatch, which the running rotary core averages out)
.include benches/rfcore.inc

.control
set wr_singlescale
op
let itca = -i(vtca)*1e3
echo "itca_op_ma = $&itca" > tca_op.txt
* node i feeds b_(8-i) mod 8 in phase 0
ac lin 1 403.5meg 403.5meg
wrdata gm1.txt real(-i(vs0)/v(rfp)) imag(-i(vs0)/v(rfp)) real(-i(vs7)/v(rfp)) imag(-i(vs7)/v(rfp)) real(-i(vs6)/v(rfp)) imag(-i(vs6)/v(rfp)) real(-i(vs5)/v(rfp)) imag(-i(vs5)/v(rfp)) real(-i(vs4)/v(rfn)) imag(-i(vs4)/v(rfn)) real(-i(vs3)/v(rfn)) imag(-i(vs3)/v(rfn)) real(-i(vs2)/v(rfn)) imag(-i(vs2)/v(rfn)) real(-i(vs1)/v(rfn)) imag(-i(vs1)/v(rfn))
ac lin 1 1206.5meg 1206.5meg
wrdata gm3.txt real(-i(vs0)/v(rfp)) imag(-i(vs0)/v(rfp)) real(-i(vs7)/v(rfp)) imag(-i(vs7)/v(rfp)) real(-i(vs6)/v(rfp)) imag(-i(vs6)/v(rfp)) real(-i(vs5)/v(rfp)) imag(-i(vs5)/v(rfp)) real(-i(vs4)/v(rfn)) imag(-i(vs4)/v(rfn)) real(-i(vs3)/v(rfn)) imag(-i(vs3)/v(rfn)) real(-i(vs2)/v(rfn)) imag(-i(vs2)/v(rfn)) real(-i(vs1)/v(rfn)) imag(-i(vs1)/v(rfn))
ac lin 1 2009.5meg 2009.5meg
wrdata gm5.txt real(-i(vs0)/v(rfp)) imag(-i(vs0)/v(rfp)) real(-i(vs7)/v(rfp)) imag(-i(vs7)/v(rfp)) real(-i(vs6)/v(rfp)) imag(-i(vs6)/v(rfp)) real(-i(vs5)/v(rfp)) imag(-i(vs5)/v(rfp)) real(-i(vs4)/v(rfn)) imag(-i(vs4)/v(rfn)) real(-i(vs3)/v(rfn)) imag(-i(vs3)/v(rfn)) real(-i(vs2)/v(rfn)) imag(-i(vs2)/v(rfn)) real(-i(vs1)/v(rfn)) imag(-i(vs1)/v(rfn))
* the pairs' transimpedance with every switch off, so that no pair is loaded by the t node that phase 0 gives it
alter vrfp ac = 0
alter vrfn ac = 0
alter vlo0 dc = 0
alter izi_p ac = 0.5
alter izi_n ac = -0.5
ac lin 1 4meg 4meg
wrdata zti.txt real(v(o0p)-v(o0n)) imag(v(o0p)-v(o0n))
alter izi_p ac = 0
alter izi_n ac = 0
alter izq_p ac = 0.5
alter izq_n ac = -0.5
ac lin 1 4meg 4meg
wrdata ztq.txt real(v(o2p)-v(o2n)) imag(v(o2p)-v(o2n))
.endc
