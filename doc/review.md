# Review table

Each finding of the architecture review (R1-R10), the bench, test or run that shows it handled, and its
last result. Results are schematic runs from the clean-clone CI run of commit 809df6c (`make test`, every corner)
unless the row says otherwise.

| finding | shown by | last result |
|---|---|---|
| R1 gain below 18 dB at the slow corners | TCA header mirrored from the constant-gm bias (netlist/tca.spice); rows `function`, `gain` at ss_hot and ss_cold; header loop: the header is a plain mirror with no feedback, so it has no loop to break; header drop row `tca_header` | gain 21.8 dB tt, 18.4 dB ss_hot, 22.0 dB ff_cold; missed at ss_cold, where the buffers collapse (doc/design-notes.md; pending) |
| R2 TCA noise referred to all of G_tot | noise bench averages all eight frozen phases; `tests/test_nf.py::test_tca_term_known_answer` checks 1 + gamma/(6.95 ohm x G_tot) | test passes; nf_db 15.8 dB at tt (missed, pending) |
| R3 node capacitance riding the ring | tca bench prints sum(C_t) (row `tca_ring_cap`); noise bench adds the ring term from a measured gain (LO running) | sum(C_t) 2.1-2.4 pF against 0.65 pF; the ring adds 4.3-5.4 dB to nf_db: both missed, pending |
| R4 offset through the ring, budget miscounted | offset bench: worst of the four pairs, each printed; rows `offset` (20 samples); cbuf boost pair WL ~120 um2, one reference line | worst of 20 samples x 4 pairs 10.8 mV (met) |
| R5 CB input capacitance sized at the wrong frequency | Cb = 7.8 pF (>= 7 pF at cap bcs) in netlist/cbuf.spice; cbuf bench rin_2flo_ohm; rows `hr3`, `hr5` at every corner | rin at 800 MHz 21 ohm at tt; HR3 41.5-45.7 dB, HR5 47.9-59.1 dB at tt, ss_hot, ff_cold; ss_cold missed (buffers) |
| R6 pin tones read in a window that is not whole periods | `tests/test_tones.py::test_fit_reads_three_tones_off_the_bin_grid`: three tones off the bin grid on uneven steps, read to 0.1% | passes |
| R7 divider B late, LO order lost | retimer: two ck flops then a ckb hop; phasegen bench releases lo_rst at 8 points (two +-2 ps from the ck edge, two +-2 ps from the synchroniser's flip instant); rows `phasegen_order`, `phasegen_spacing`; every whole-IP deck checks LO order | 0 order errors at the four corners; spacing error 2.4 ps at tt, 3.9 ps at ss_cold (phasegen bench, each corner) |
| R8 start-up bench could pass a dead bias | startup bench: three events, final current within 25% of the hand value (25 uA at typical rsil, scaled as 1/R_B^2 at the corner), start-up leg below 0.1%, 4 us printed when it never settles; planted fault `no_startup` (start-up device on the wrong core line) | 1.47 us tt, 1.75 ss_hot, 1.16 ff_cold, 2.98 ss_cold (missed, pending); the fault's copy prints 4 us at tt (itca 0.005 uA); the fault entry is pending while ss_cold misses without it |
| R9 whole-IP benches could pass a dead bias or a stopped LO | bias cell .nodeset to its on-state; meas/guards.py in the mixer and offset benches: quiescent current within 25% of the hand value, output CM window, LO order and spacing; a tripped guard prints failing figures; `tests/test_guards.py` runs the offset deck (shortened) with the bias forced off and sees failing figures | the test passes (the guards trip on the quiescent current and print offset_mv = 999); at ss_cold the guards caught the buffers' collapse in the mixer bench |
| R10 CI time did not add up | timepoints, iterations and minutes of the tt mixer run, and the CI wall time, recorded in the README | tt mixer run: 241 timepoints per ns, 3.65 iterations each, 11.8 us per MOS per iteration; .ci/run 42.7-43.7 min wall, 300-310 CPU-min on 8 cores (README) |
