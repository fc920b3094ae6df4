* phasegen -- 8-phase LO generator: clock receiver, reset retimer, two Johnson dividers (A on ck,
* B on ckb, half a clock later), 8 overlap shapers and 8 LO line drivers.
* Ports: clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss
*   clkp, clkn  1.598 GHz differential clock (4 fLO)     lo_rst  LO reset, active high, asynchronous
*   lo0..lo7    switch gate lines; lo_k is high in LO phase k (312.9 ps each, in order 0..7, with a
*               short on-overlap between neighbours)
* Squares: S0 S2 S4 S6 from divider A, S1 S3 S5 S7 from divider B; S_(k+4) = not S_k.
* p_k = S_k AND NOT S_(k+1 mod 8). In reset S0..S3 = 0 and S4..S7 = 1, so only p7 is on: every
* switch-core node keeps one closed path. After release A counts first, B half a clock later, and
* lo0, lo1, ... rise 312.9 ps apart whatever the release instant (synchroniser, then a half-clock hop).
* Clock load: ck and ckb carry two divider flops each plus the three retimer flops (dffr), which load
* both lines alike, so the two clock lines are equally loaded with no dummy gates.
* 243 MOS: clkbuf 8, dividers 2 x 2 x 23, retimer 47, shapers 8 x 8, drivers 8 x 4.
* Parent block: clkbuf, dff, dffr, shaper, lodrv cells and the divider and retimer files are supplied
* by the including deck.
.subckt phasegen clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss
Xcb clkp clkn ck ckb vdd vss clkbuf
Xrt lo_rst ck ckb rbA rbB vdd vss retimer
XdA ck rbA S0 S2 S4 S6 vdd vss divider
XdB ckb rbB S1 S3 S5 S7 vdd vss divider
Xsh0 S0 S1 p0 vdd vss shaper
Xsh1 S1 S2 p1 vdd vss shaper
Xsh2 S2 S3 p2 vdd vss shaper
Xsh3 S3 S4 p3 vdd vss shaper
Xsh4 S4 S5 p4 vdd vss shaper
Xsh5 S5 S6 p5 vdd vss shaper
Xsh6 S6 S7 p6 vdd vss shaper
Xsh7 S7 S0 p7 vdd vss shaper
Xdr0 p0 lo0 vdd vss lodrv
Xdr1 p1 lo1 vdd vss lodrv
Xdr2 p2 lo2 vdd vss lodrv
Xdr3 p3 lo3 vdd vss lodrv
Xdr4 p4 lo4 vdd vss lodrv
Xdr5 p5 lo5 vdd vss lodrv
Xdr6 p6 lo6 vdd vss lodrv
Xdr7 p7 lo7 vdd vss lodrv
.ends phasegen
