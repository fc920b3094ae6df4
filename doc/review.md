# Review table

Each finding of the architecture review (R1-R10), of the review of the first whole circuit (B1-B14), of the
reading of the revised plan (P1-P5), of the review of the whole specification built (T1-T12), of the reading of
the plan that followed it (U1-U5) and of a reading of the documents on the clock (C1), the bench, test or run that
shows it handled, and its last result. R rows keep the figures of the clean-clone CI run of commit 809df6c
(first circuit, schematic) where nothing newer is named; B and P rows name their runs: `signoff sim
signoff/lufhr8.toml BENCH --corner C` of this revision, with the drawn array simulated as its extraction merged
per node ('extracted array') and every other block schematic, and `signoff run signoff/tca_array.toml` (the
array alone, extracted unit by unit).

| finding | shown by | last result |
|---|---|---|
| R1 gain below 18 dB at the slow corners | TCA header mirrored from the constant-gm bias (netlist/tca.spice); rows `function`, `gain` at ss_hot and ss_cold; header loop: the header is a plain mirror with no feedback, so it has no loop to break; header drop row `tca_header` | gain 21.8 dB tt, 18.4 dB ss_hot, 22.0 dB ff_cold; missed at ss_cold, where the buffers collapse (doc/design-notes.md; pending) |
| R2 TCA noise referred to all of G_tot | noise bench averages all eight frozen phases and prints the TCA group's part of F (part_tca; model/nf.py budget, `tests/test_model_nf.py::test_budget_groups_sum_their_members`); the hand term of the first plan (1 + gamma/(6.95 ohm x G_tot)) was a function only a test used, removed | TCA units and R_f 6.35 of F = 13.47 at ss_hot; nf 9.85 / 11.29 / 10.46 / 8.26 dB at tt / ss_hot / ss_cold / ff_cold, met (clean-clone CI run of 5deb203) |
| R3 node capacitance riding the ring | tca bench prints sum(C_t) (row `tca_ring_cap`); noise bench adds the ring term from a measured gain (LO running) | sum(C_t) 2.1-2.4 pF against 0.65 pF; the ring adds 4.3-5.4 dB to nf_db: both missed, pending |
| R4 offset through the ring, budget miscounted | offset bench: worst of the four pairs, each printed; rows `offset` (20 samples); cbuf boost pair WL ~120 um2, one reference line | worst of 20 samples x 4 pairs 10.8 mV (met) |
| R5 CB input capacitance sized at the wrong frequency | Cb = 7.8 pF (>= 7 pF at cap bcs) in netlist/cbuf.spice; cbuf bench rin_2flo_ohm; rows `hr3`, `hr5` at every corner | rin at 800 MHz 21 ohm at tt; HR3 41.5-45.7 dB, HR5 47.9-59.1 dB at tt, ss_hot, ff_cold; ss_cold missed (buffers) |
| R6 pin tones read in a window that is not whole periods | `tests/test_tones.py::test_fit_reads_three_tones_off_the_bin_grid`: three tones off the bin grid on uneven steps, read to 0.1% | passes |
| R7 divider B late, LO order lost | retimer: two ck flops then a ckb hop; phasegen bench releases lo_rst at 8 points (two +-2 ps from the ck edge, two +-2 ps from the synchroniser's flip instant); rows `phasegen_order`, `phasegen_spacing`; every whole-IP deck checks LO order | 0 order errors at the four corners; spacing error 2.4 ps at tt, 3.9 ps at ss_cold (phasegen bench, each corner) |
| R8 start-up bench could pass a dead bias | startup bench: three events, final current within 25% of the hand value (now meas/guards.py core_current: 28.7 uA at typical, scaled as 1/R_B^2 with the rsil corner and with the supply), start-up leg below 0.1%, 4 us printed when it never settles; planted fault `no_startup` (start-up device on the wrong core line) | 1.47 us tt, 1.75 ss_hot, 1.16 ff_cold, 2.98 ss_cold (missed, pending); the fault's copy prints 4 us at tt (itca 0.005 uA); the fault entry is pending while ss_cold misses without it |
| R9 whole-IP benches could pass a dead bias or a stopped LO | bias cell .nodeset to its on-state; meas/guards.py in the mixer and offset benches: quiescent current within 25% of the hand value, output CM window, LO order and spacing; a tripped guard prints failing figures; `tests/test_guards.py` runs the offset deck (shortened) with the bias forced off and sees failing figures | the test passes (the guards trip on the quiescent current and print offset_mv = 999); at ss_cold the guards caught the buffers' collapse in the mixer bench |
| R10 CI time did not add up | timepoints, iterations and minutes of the tt mixer run, and the CI wall time, recorded in the README | tt mixer run (KLU deck, PULSE clock, `signoff sim ... mixer --corner tt`): 31,083 timepoints over 360 ns (86 a ns), 3.94 iterations each; with the smooth clock ~22 % fewer timepoints (offset deck: 3,913 -> 3,038); .ci/run of 159c9ac 24.7 min wall, 153.5 CPU-min, of 4ab409a 21.5 min wall, 139.0 CPU-min on 8 cores (README; the margin under 150 not sure, pending `ci_cost`) |
| B1 references are I R from the constant-gm current | netlist/bias.spice: vcmref = vdd/2 from rsil (cut off by en), vbref from a replica of the buffer's sink under a source follower; CMFB pair in weak inversion with a bleed; rows `function`, `gain`, `stability` at ss_cold | output CM 0.543 V at ss_cold (was 0.08 V); mixer at ss_cold works (see README); least loop margin 60.4 deg at ss_cold (loops bench) |
| B2 output stack out of saturation at ss_hot | cbuf bench prints the least Vds - Vdsat of the pair's stack; project row `cb_sat_margin` (>= 50 mV) | 86.9 / 63.2 / 59.5 / 90.6 mV at tt / ss_cold / ss_hot / ff_cold (cbuf bench, each corner) |
| B3 start-up slow through the references | low-impedance references, no reference capacitor; row `startup` at every corner | 1.31 / 1.49 / 1.49 / 1.13 us at tt / ss_hot / ss_cold / ff_cold (startup bench, CI run of 159c9ac) |
| B4 ring noise is C_o/gm of a unit times the buffer noise | boost pair resized (three attempts, doc/design-notes.md); row `cb_noise`; noise bench prints the ring's part and each group's; tca_array row `co_over_gm`, C_o cut by layout (three attempts) | buffer noise 5.4-7.6 nV/rtHz (row 5: pending); C_o/gm 32.9 ps at tt, 37.3 at ss_hot (row 35 ps: pending); ring 2.50 dB at tt (was 5.4) (CI run of 159c9ac) |
| B5 common-centroid wiring breaks 12:29 | layout/tca_array.py: one side per band, trunks at the centre, 12-unit tracks 12/29 as long, the o-track order alternating between the rows of a band; tca bench on the extracted array; tca_array's `array` bench (ratio errors printed) | with the real buffers 2.19 / 1.83 / 1.69 / 3.19 % at tt / ss_hot / ss_cold / ff_cold (row `tca_ratio`: pending, three attempts on Cb, cause in doc/design-notes.md); array HR3 worst of 20 42.70 dB (CI run of 159c9ac) |
| B6 buffer offset budget on a wrong comment | cbuf mirror 24/7 um (168 um2), gm_n/gm_p ~0.25; row `offset` (20 samples, extracted array) | input DC sigma 0.22 mV by hand from the kit's mismatch coefficients (not simulated); offset: README |
| B7 a positive-feedback loop passes the stability row | meas/loopgain.py: phase from its DC value, Re T > 0 at the lowest frequency, least margin over every crossing; `tests/test_loopgain.py::test_sign_flipped_loop_fails`, `::test_least_margin_over_every_crossing` | tests pass; least margins 60.7 / 66.9 / 59.9 / 60.8 deg at tt / ss_hot / ss_cold / ff_cold (loops bench, CI run of 159c9ac; the TCA self-bias loop the least) |
| B8 hr_mismatch at one frequency, ideal b sources | benches/hr_mismatch.py: each node's gm at 403.5, 1206.5 and 2009.5 MHz, real buffer pairs and bias on the b nodes (also the tca bench and the TCA self-bias loop); `tests/test_hr_mismatch.py` (the 1%/3% case) | HR3 worst of 20 42.21 dB (hr_mismatch, tt, extracted array, CI run of 159c9ac) |
| B9 NF referred to the corner temperature; stale result files | model/nf.py refers to 290 K; `tests/test_model_nf.py::test_referred_to_290_kelvin_at_two_temperatures`; noise bench runs each deck in its own folder, its result files deleted before it runs | tests pass; nf 9.85 dB at tt, 8.26 dB at ff_cold (noise bench, clean-clone CI run of 5deb203) |
| B10 no deck shows it has settled | meas/guards.py `settledness` in the mixer, offset and ring posts; `tests/test_guards.py::test_decaying_tail_under_tones_trips`, `tests/test_bench_posts.py::test_mixer_run_still_settling_trips_its_guard` | the guard tripped the mixer's 30 ns window; the window starts at 110 ns (guard drift 2.5 / 3.2 uV at tt in the CI run of 159c9ac; from 80 ns it tripped with the PULSE clock); it also caught the model's 25 ps transient with the smooth clock (CI run of e98af64), now on 15 ps, offset settles 40 ns (measured), ring read 57 ns after its step |
| B11 post scripts that pick a worst or carry a factor untested | tests/test_bench_posts.py, test_phasegen_post.py, test_hr_mismatch.py, test_startup_post.py, test_array_post.py, test_nf.py: known answers, worst in both orders, missing and garbled input | the failing cases of B11 (source reference halved, best spacing for worst, wrong buffer) each fail a test (tried on a throwaway copy) |
| B12 start-up enable events can't fail | startup post: current below 1% while en is low and below 50% in the 50 ns pulse, else 4 us; `tests/test_startup_post.py::test_an_enable_that_does_nothing_fails`, `::test_a_dead_re_enable_pulse_fails` | tests pass; planted fault `no_startup` prints 4 us |
| B13 CI can't land on a 2-core machine | step control (trapezoidal, reltol 1e-3, 15 ps cap) and KLU in the mixer, offset, ring and model decks; the bench clock with smooth edges (no breakpoints); offset settle 40 ns and 2 cycles; ring 67 ns; hr_mismatch edges one cycle after 4 ns; phasegen 4 releases and the sequencer's, each 8.6 ns; the model's transient 70-170 ns; array merged per node in whole-IP decks; tools/ci_tally.py | clean-clone .ci/run of 4ab409a: 21.5 min wall, 139.0 CPU-min on 8 cores (README tally), ~70 min on 2 cores by estimate; the same benches took 153.5 CPU-min in the run of 159c9ac (pending `ci_cost`: margin not sure, attempts listed there); each mixer run ~10-11 min, under 12 |
| B14 lesser: hand values, pole centring, header drop, citations | start-up hand value from the bias block's own .op over the kit's corners (meas/guards.py core_current: 28.7 uA at tt, 1/R_B^2, supply term); C_L 27 um square with the faster boost loop; header drop row `tca_header`; the paper cited by author, title and section | pole 34.0 / 33.8 / 31.6 / 52.4 MHz (tt / ss_hot / ss_cold / ff_cold); header 0.17 V at ss_cold (tca bench); the ff 1.08 V 85 C wcs crossing's start-up passes its hand value (doc/crossings.md) |
| P1 NF fixes acted on the ring alone | noise bench prints the full estimate at 290 K with the switch terms (eq. 9, 14) and each group's share of F | tt: TCA units 28%, ring 44%, buffers' sources and loads 9%, switch terms 9%; nf 13.45 dB (pending; CI run of 159c9ac) |
| P2 the CI tally was nearly full | tools/ci_tally.py over the CI run's folders; README tally | README tally of the 4ab409a run: mixer 38.8, offset 27.6, model 22.4, hr_mismatch 12.2, noise 11.3, phasegen 9.2 min; 139.0 CPU-min in all (153.5 in the run of 159c9ac; pending `ci_cost`) |
| P3 the merged extraction's check could not decide | tca_array's `merge` bench: node gm at 403.5 and 1206.5 MHz and C_o, merged against unit by unit, four corners, mismatch off; rows `merge_gm`, `merge_co`, `merge_caps`; `make spread` (tools/merge_spread.py, doc/merge-spread.md): spreads pooled per weight over 100 samples | gm within 0.031%, capacitors 0%, C_o 7.1-12.8 fF off (kit's m; pending); merged spread 1.18x / 1.27x the unit-by-unit one, the kit's W and L mismatch not divided by m (pending `merge_spread`) |
| P4 shorter L trades matching | unit kept at W/L 4/0.25 and 12/0.25 um; C_o cut by layout only (drains inside, staggered contacts, redrawn tracks) | C_o 9.97 fF a unit extracted; HR3 worst of 20 42.21 dB (CI run of 159c9ac) |
| P5 the suggested model fault would be caught by LVS | the layout fault `array_gate_slip` (tca_array.toml) fails lvs; the model-moving circuit fault `rf_node0_for_29` (node 0's R_f drawn at the 29-unit width, an undrawn part) fails the row `model_hr3` (the model's HR3 from the tca bench's node gm, >= 45 dB) at every corner | both caught in the CI run of 159c9ac (faults check passed in both configurations); model HR3 50.6 / 56.9 / 54.3 / 48.1 dB, with the fault 44.1 / 41.5 / 41.6 / 44.2 dB (`signoff sim ... tca` on a patched copy, doc/design-notes.md) |
| T1 hr_mismatch passes with the transconductors dead | design law 11: the hr_mismatch gm deck, the tca bench and the array bench give the TCA its own supply source and guard its .op current and the sum of its node gm, each within 25 % of a hand value from the unit's bias, hdr_m, cin_w and cout_w read from netlist/tca.spice (meas/guards.py tca_check); a tripped guard prints hr3_db = hr5_db = 0 (model_hr3_db, the array's hr3_db = 0, iq_phase_err_deg = 180); `tests/test_hr_mismatch.py` runs the gm deck with the bias off | the bias-off test sees 0 dB and 180 deg (unguarded it read HR3 39.47 dB); guard ratios (current / gm sum) 0.99 / 1.12 tt, 0.84 / 0.90 ss_hot, 0.95 / 1.19 ss_cold, 0.97 / 0.93 ff_cold (tca bench, clean-clone CI run of 5deb203): the gm sum's hand value carries a factor 0.64 set from the tca bench's own runs (doc/design-notes.md), and ss_cold stands 0.06 from its limit |
| T2 the I/Q phase error is zero by construction, nothing measures it under mismatch | hr_mismatch prints per sample the I/Q phase and gain error and the image rejection from the sample's node gm, 16 edges and the I and Q pairs' transimpedance at 4 MHz (model/hrm.py iq_errors, tests with known answers); project row `iq_phase_mismatch` (<= 1 deg, 20 samples); README and datasheet say the mixer's figure is 0 by symmetry | worst of 20 at tt 0.330 deg, gain error <= 0.049 dB, image rejection >= 48.8 dB (clean-clone CI run of 5deb203) |
| T3 cb_pole met on a bench without its load | benches/cbuf.sp puts 200 fF on each output pin; C_L re-centred (27 -> 14 um) with the new pair | pole 34.2 / 33.0 / 31.9 / 51.4 MHz at tt / ss_hot / ss_cold / ff_cold, met (clean-clone CI run of 5deb203) |
| T4 the model bench's guard held by a phantom tone | the model bench fits only the tone its deck drives (DC and 4 MHz at the output, 403.5 MHz at the pins) over 90-190.1 ns, where the guard holds without it; the design note corrected | gain error 0.12 dB at tt, every corner within 0.2 dB (clean-clone CI run of 5deb203) |
| T5 the NF miss had causes the attempts never touched | one differential boost amplifier per pair (netlist/boost.spice: 4 x 179 uA at tt against 8 x 120 uA), Cin x2, the header at 60 copies, R_f x1.5 (model_hr3 held at every corner, 49.2-50.9 dB); the noise bench prints each budget group's part of F | nf 9.85 / 11.29 / 10.46 / 8.26 dB at tt / ss_hot / ss_cold / ff_cold (13.45 / 14.41 / 14.30 / 11.51 before); at ss_hot F 13.47: TCA 6.35, switches 2.60, buffers 2.49, ring 0.98 (budget 6 / 2.5 / 2.5 / 2); power 4.74 mW at tt (clean-clone CI run of 5deb203) |
| T6 the HR5 bin carries the wanted tone's own 12 MHz product | the wanted tone at 0.7 mV (benches/mixer.sp arf), chosen by runs of the wanted tone alone (doc/design-notes.md, outside CI); the 3fLO and 5fLO tones at 4 mV (arf_h), so that their products stand over the transient's numerical floor once the new pair and transconductor took HR5 to ~77 dB at tt; the settledness limit follows the wanted's level | the wanted's own 12 MHz bin 34.1 / 22.7 dB (I / Q) under the HR5 product at tt and 40.8 dB at ff_cold (runs of this revision, doc/design-notes.md); mixer HR5 77.6 / 61.8 / 67.1 / 65.6 dB at tt / ss_hot / ss_cold / ff_cold (clean-clone CI run of 5deb203) |
| T7 the ring term took S_v,CB with the switches frozen | noise bench ring deck (benches/noise/ring.sp, the IP built from its blocks): a differential step of +-1 mV in series with pair 0's amplifier inputs, b0 - b4 guarded to follow >= 0.9 of it, gains per volt of the step times the pair's differential input noise (model/nf.py ring_density); `tests/test_noise_ring.py` | follow 0.925 tt, 0.929 ss_hot, 0.922 ss_cold; ring term 0.52 / 0.33 / 0.59 / 0.33 dB (clean-clone CI run of 5deb203) |
| T8 lesser: the baseband note, PULSE edge clocks, I_ref, stale figures | model/nf.py and meas/nf.py: K S_bb / S_source is exact (note corrected); the edge runs on the whole-IP clock (benches/clock.inc, one SPICE place; model/hrm.py F_CLK, one Python place); netlist/tca.spice gives I_ref 28.65 uA (.op); README, pending and the datasheet from the clean-clone CI run of 5deb203; mixer.sp's run length | edge run within 0.08 dB of HR3 against a 2 ps run (doc/design-notes.md) |
| T9 a new user's first run | `make sim` with file targets for the layout and extraction, CORNER=, signoff's table at the end and the cells from layout named; README: ../shared, `make lock`, the kit path, the 'schematic' label, rerunning a deck by hand; `make datasheet` names the run to make first; one place for the pip pins (`make deps`, called by .ci/run) | `make sim` at tt reruns no layout when nothing changed (doc/design-notes.md) |
| T10 style | the noise, model, hr_mismatch and loops decks as plain decks (benches/noise/, benches/model_*.sp, benches/hr_mismatch_gm.sp, benches/lo_edges.sp, benches/loops/); one RF-core fixture (benches/rfcore.inc), one switch deck (benches/switch_on.sp), one wire-load include (benches/core_wires.inc); tca.spice's parameters on its .subckt line; the clock in one file per language; no function used only by tests; the crossings configuration beside its generator (tools/crossings.toml), the second plan reading's case in this file; trim history moved from the netlists and the layout script's docstring to the design notes | done in the files this revision touched, and in the bias and switch-core comments (their figures moved to doc/design-notes.md); a few devices keep a short 'the next size left X mV' as their reason (cmfb, bias, lodrv), and the other netlists were not reread for it |
| T11 the datasheet is a table of rows | not built in this revision: per-row conditions, a pin table with DC levels and input impedance, the characterisation rows (IIP3, blocker compression at 3fLO, input impedance, LO leakage) | open (signoff/pending `datasheet_characterisation`) |
| T12 phasegen's capture-flip releases set at tt's instant | not built in this revision: the flip instant moved with the new clock (3206.2 ps, found at tt) and is still used at every corner | open (signoff/pending `phasegen_flip_per_corner`) |
| U1 buffer noise target loose, set at the wrong corner | row `cb_noise` restated as the pair's differential input noise b_j - b_j+4 (<= 5 nV/rtHz), set at ss_cold and ss_hot | 4.41 / 4.94 / 4.20 / 3.35 nV/rtHz at tt / ss_hot / ss_cold / ff_cold, met (clean-clone CI run of 5deb203) |
| U2 power and noise pulled apart | four amplifiers with their common-mode loops at <= 732 uA; mixer bench power at tt | 715.6 uA at tt (cbuf bench); power 4.74 mW at tt (clean-clone CI run of 5deb203) |
| U3 the NF counted R_f x2 before its HR3 was seen at every corner | R_f x1.5 kept after the tca bench's model_hr3 at all four corners (x2 left 0.37 dB at ss_hot); the NF budgeted without it first (doc/design-notes.md) | model_hr3 49.2-50.9 dB (clean-clone CI run of 5deb203) |
| U4 a reference step reads ring gains of zero | the ring step is a differential source in series with the amplifier's two inputs; b0 - b4 must follow >= 0.9 of it, else every figure fails; tests of a step that b0 - b4 does not follow | as T7 |
| U5 a loop broken at one gate line mixes differential and common mode | loops bench: boost_dm and boost_cm broken by their own differential and common-mode probe pairs on both gate lines (benches/loops/boost_dm.sp, boost_cm.sp); start-up counts the b nodes' common mode within 5 mV of vbref | boost_dm 55.2 / 57.5 / 54.6 / 53.9 deg (aim 60, row 45); boost_cm crossing 2.1-3.8 MHz, 64-70 deg; start-up 1.15 / 1.39 / 1.17 / 1.03 us (clean-clone CI run of 5deb203) |
| C1 the documents named no duty cycle or clkp-clkn skew for the HR rows | the datasheet's pin table and Operating conditions, and the README: 50 % duty, clkp and clkn complementary, and why | documents only; no tolerance characterised |

## Second reading of the plan: the case that held

Cases found by reading the plan and the specification, each then run on the schematic in the shortest simulation
that shows it; only the case that held is entered here.

**The noise estimate gave the buffer-input path too small a gain.** The plan's noise estimate carried the
current-buffer input noise to the output through the switch ring with a gain of 2 G_ring R_L (about 2.7), while the
offset budget gave the same path a gain of 6 to 15. An error at a buffer input at 1 MHz sees the same gain as one at
DC, and frozen switches show neither the ring nor the on-overlap paths, so the estimate could pass a design that
misses the requirement. Shown by the noise bench, which measures the path with the LO running: a transient of the
whole IP steps the buffer inputs and reads the DC step of the four output pairs over that of b0 - b4. At tt on the
first circuit (schematic, `signoff sim signoff/lufhr8.toml noise --corner tt`) the gains from one buffer input were
5.3 (I), 2.0 (45), 0.28 (Q) and 0.25 (135); with the buffer's input noise of 12.5 nV/rtHz the ring added 5.4 dB, and
the estimate read 15.8 dB against the 12 dB limit. The case held: the measured gains replace 2 G_ring R_L in nf_db,
and the ring's share is the project's row `nf_ring` (at most 1 dB).
