# Review table

Each finding of the architecture review (R1-R10), the bench, test or run that shows it handled, and its
last result. Results are schematic runs at the typical corner (`signoff sim signoff/lufhr8.toml BENCH
--corner tt`) unless the row says otherwise; the whole sign-off (`make test`) runs every corner.

| finding | shown by | last result |
|---|---|---|
| R1 gain below 18 dB at the slow corners | TCA header mirrored from the constant-gm bias (netlist/tca.spice); rows `function`, `gain` at ss_hot and ss_cold; header loop: the header is a plain mirror with no feedback, so it has no loop to break; header drop row `tca_header` | tt: see the README's table (mixer bench). ss corners: run by `make test`, not yet closed (the buffers fail at ss_cold, docs/design-notes.md) |
| R2 TCA noise referred to all of G_tot | noise bench averages all eight frozen phases; `tests/test_nf.py::test_tca_term_known_answer` checks 1 + gamma/(6.95 ohm x G_tot) | test passes; nf_db at tt in the README |
| R3 node capacitance riding the ring | tca bench prints sum(C_t) (row `tca_ring_cap`); noise bench adds the ring term from a measured gain (LO running) | sum(C_t) 2.26 pF against 0.65 pF: missed, pending |
| R4 offset through the ring, budget miscounted | offset bench: worst of the four pairs, each printed; rows `offset` (20 samples); cbuf boost pair WL ~120 um2, one reference line | nominal (no mismatch) run at tt in the README; the 20-sample row runs in `make test` |
| R5 CB input capacitance sized at the wrong frequency | Cb = 7.8 pF (>= 7 pF at cap bcs) in netlist/cbuf.spice; cbuf bench rin_2flo_ohm; rows `hr3`, `hr5` at every corner | rin at 800 MHz 21 ohm at tt; HR rows in the README |
| R6 pin tones read in a window that is not whole periods | `tests/test_tones.py::test_fit_reads_three_tones_off_the_bin_grid`: three tones off the bin grid on uneven steps, read to 0.1% | passes |
| R7 divider B late, LO order lost | retimer: two ck flops then a ckb hop; phasegen bench releases lo_rst at 8 points (two +-2 ps from the ck edge, two +-2 ps from the synchroniser's flip instant); rows `phasegen_order`, `phasegen_spacing`; every whole-IP deck checks LO order | tt: 0 order errors, spacing error 7.7 ps; ss_cold (helper run of the same bench): 0 errors, 19.0 ps |
| R8 start-up bench could pass a dead bias | startup bench: three events, final current within 25% of 25 uA, start-up leg below 0.1%, 4 us printed when it never settles; planted fault `no_startup` (start-up device on the wrong core line) | tt: 1.47 us; the fault's copy prints 4 us (itca 0.005 uA) |
| R9 whole-IP benches could pass a dead bias or a stopped LO | meas/guards.py in the mixer and offset benches: quiescent current within 25%, output CM window, LO order and spacing; a tripped guard prints failing figures; `tests/test_guards.py` runs the offset deck (shortened) with the bias forced off and sees failing figures | see tests/test_guards.py |
| R10 CI time did not add up | timepoints, iterations and minutes of the tt mixer run, and the CI wall time, recorded in the README | README |
