# lufhr8

lufhr8 is the I/Q down-conversion mixer of a MedRadio (402-405 MHz) receiver on IHP SG13G2: an 8-phase
current-commutating passive harmonic-rejection mixer. Eight transconductor nodes, weighted 12:29:29:12 (twice,
one set from each RF pin) as sin(pi/8) : sin(3 pi/8), feed a rotary switch core of 64 NMOS switches driven by
eight LO phases, so that the effective LO holds only the harmonics 8k +- 1: no 3rd and no 5th. Eight
common-gate current buffers, in four pairs each with one differential gm-boost amplifier, take the commutated
currents into four differential outputs: I, 45 deg, Q and 135 deg. fLO is 399.5 MHz, from a rail-to-rail
1.598 GHz differential clock of 50 % duty cycle with clkp and clkn complementary: the HR figures hold only for such
a clock (the datasheet's Operating conditions say why). Supply 1.2 V (1.08 to 1.32 V), -20 to 85 C. A small
synthesisable sequencer, `lufhr8_seq` (rtl/), powers it up from a reference clock: bias on, the start-up time
counted out, the LO released, ready raised. Its datasheet is `doc/datasheet.md`.

    make sim     # the whole mixer at typical, on transistors: gain, HR3, HR5 from one three-tone transient
    make sim CORNER=ff_cold   # the same at another corner of the four: tt, ss_hot, ss_cold, ff_cold
    make test    # draws and extracts the array, the unit tests, then the whole sign-off (both configurations)

`make sim` and `make test` install the Python packages they use (`make deps`: pinned in the Makefile, from PyPI)
and need the tools of the machine: ngspice (with XSPICE), Icarus Verilog, the IHP SG13G2 kit at
`$PDK_ROOT/ihp-sg13g2` (where `PDK_ROOT` is unset, signoff and the Makefile take `/opt/pdk`; `tools/plot_array.py`
run by hand needs it set), OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and Yosys), and **`signoff`**,
the project's sign-off command, which runs the benches over corners and mismatch and holds every figure to the
specification. Only a run whose last line reads **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which CI prints. `.ci/run` is what CI runs: it installs what
is missing and calls `make test`. Two configurations: `signoff/tca_array.toml` (kind analog) judges the drawn
transconductor array alone (DRC, LVS, extraction, its mismatch row and the merged extraction's checks);
`signoff/lufhr8.toml` (kind models) judges the whole IP at the four corners, with the drawn array simulated as its
extraction.

`make sim` draws and extracts the array only where the layout script or the layout is newer than what build/ holds,
then runs the mixer bench (5-11 CPU-minutes with the machine's load, nothing printed until it ends; its log grows in
`build/sim/mixer-CORNER/spec/mixer/CORNER/run.log`) and ends with signoff's table of the rows against their limits
and the cells simulated from their layout. That is tca_array alone, as its Magic extraction with each node's units
merged into one kit device; every other block is schematic. signoff words a whole-IP row 'met on the schematic'
because it calls a row schematic while any block in its deck is: the figures are those of the extracted array all
the same. At a corner other than tt, signoff sim also judges the power row, which the specification holds at tt
alone: at ff_cold it reads missed there and `make sim` exits 1. `signoff sim signoff/lufhr8.toml BENCH --corner C
--out build/sim/BENCH-C` runs any one bench.

Each run leaves its assembled deck in its folder: `build/sim/mixer-tt/spec/mixer/tt/run.sp` holds the corner's
models, the cells' netlists and the bench's deck; a command bench's folder holds `header.spice`, `cells.spice` and
one deck a run (`gm.sp`, `edges.sp`, ...). Rerun one by hand with the run's ngspice start-up file, then its post
script from the project's root with the corner's settings:

    cd build/sim/mixer-tt/spec/mixer/tt && SPICE_USERINIT_DIR=../../../spice ngspice -b run.sp
    SIGNOFF_DIR=build/sim/mixer-tt/spec/mixer/tt SIGNOFF_VDD=1.2 SIGNOFF_RES=typ SIGNOFF_TEMP=27 python3 benches/mixer_post.py

`../shared`, beside the checkout, holds the project's architecture (the design laws, the budgets and the bench
definitions), the specification, the review findings, the known traps of the tools and the kit, and `lock/`: the
locked limit files, which nobody here edits. `make lock` copies them into `signoff/` (`lufhr8.limits.toml`,
`tca_array.limits.toml`, each included by its configuration) and `signoff lock` compares the copies with the lock.
`make datasheet RUN="..."` needs a whole sign-off's folders in build/signoff: run `make test` (or `make signoff`)
first.

The I/Q phase error of the mixer bench is 0 by symmetry without mismatch (the rotary core makes Q the I output
delayed by a quarter LO period): the hr_mismatch bench reads the I/Q phase and gain error and the image rejection of
each mismatch sample (row iq_phase_mismatch).

## Block diagram

```
 rfp --+--[Cin]--TCA node 0..3 (12,29,29,12 units)--[Cout]-- t0..t3 --+
 rfn --+--[Cin]--TCA node 4..7 (12,29,29,12 units)--[Cout]-- t4..t7 --+-- swcore: S(i,j) joins t_i to b_j
        TCA rail vt: PMOS header mirrored x60 from the bias (itca)    |   in LO phase (i + j) mod 8
                                                                       b0..b7 (current-buffer inputs, ~0.3 V, Cb 7.8 pF)
 clkp/clkn -> clkbuf -> retimer (2 ck flops, ckb hop) -> divider A (ck), divider B (ckb)
           -> 8 shapers p_k = S_k . /S_k+1 (on-overlap ~18 ps) -> 8 lodrv -> lo0..lo7
 cbpair j = cbuf(b_j) + cbuf(b_j+4) (common-gate halves) + one differential gm-boost amplifier (boost: senses
        b_j against b_j+4, drives both CG gates; its own slow loop holds the b nodes' common mode at vbref),
        2 R_L (5.1 kohm a side) with centre tap, C_L (pole 32-51 MHz), cmfb
        -> I = b0-b4 (ip, in), 45 = b1-b5, Q = b2-b6 (qp, qn), 135 = b3-b7
 bias: constant-gm beta multiplier (rsil R_B) with start-up and enable: itca, buffer and CMFB bias lines,
       vbref (b node level: a replica of the buffers' sink), vcmref (output common mode: vdd/2 from rsil)

 lufhr8_seq (rtl/lufhr8_seq.sv, 16 MHz ref_clk): wake (2-flop synchroniser) -> en high -> 40 cycles (2.5 us)
        -> lo_rst low -> 2 cycles -> ready high; wake low -> ready low, lo_rst high -> 1 cycle -> en low
```

One block a file in `netlist/` (hand-written SPICE, the reason for each size beside the device):
`tca_unit`, `tca_array`, `tca`, `swcore`, `cbuf`, `boost`, `cmfb`, `cbpair`, `bias`, `clkbuf`, `dff`, `divider`,
`retimer`, `shaper`, `lodrv`, `phasegen`, `hrmcore` (the analog core: everything but the phase generator) and
`lufhr8` (the top). Benches are plain ngspice decks in `benches/` (with a Python post script where the figure
needs one), or command benches where several runs make one figure (`loops`, `noise`, `hr_mismatch`, `model`). The
measurement code is in `meas/`, their tests in `tests/`. The model is in `model/`: the harmonic rejection from
node gm and the 16 LO edge times, and the transconductor noise ratio (`hrm.py`), the switch noise terms of the
white-noise paper (`switchnoise.py`), the conversion gain from block figures (`gain.py`) and the noise factor
from its terms (`nf.py`); the `model` bench feeds it from block runs at the corner and holds its gain to the
transistors' own single-tone transient. The sequencer is `rtl/lufhr8_seq.sv` with its self-checking Icarus bench
(`benches/seq_tb.sv`, `benches/seq_sim.py`; `make rtl`) and its run through the kit's stock OpenROAD flow at the
slow and fast corners (`flow/`; `make flow`); the startup and phasegen benches also run it in ngspice (XSPICE
d_cosim on Icarus). `make datasheet RUN="..."` writes `doc/datasheet.md` and its plots from the folders a whole
sign-off left in build/signoff (`tools/datasheet.py`). `make tables` makes the gm/ID tables that the sizes cite (`tools/gmid_tables.py`, `doc/gmid.png`).
The whole-IP decks share one stimulus (`benches/stimulus.inc`: supply, lo_rst release, output loads), and every deck that runs
the LO one clock (`benches/clock.inc`); the hr_mismatch and model benches run plain decks (`benches/hr_mismatch_gm.sp`,
`benches/model_*.sp`, the edge run `benches/lo_edges.sp`) on one fixture of the RF core held in one LO phase
(`benches/rfcore.inc`), the noise bench plain decks in `benches/noise/` (its ring deck builds the IP from its blocks,
so that a differential step can sit in series with pair 0's amplifier inputs), and the noise and model benches one
switch on-conductance deck (`benches/switch_on.sp`); the analog core's estimated wire loads for the decks that build
the core from its blocks are `benches/core_wires.inc`.

The transconductor array is drawn: `layout/tca_array.py` (gdstk) draws its 164 units in common centroid with
a ring of dummies, one RF side per band, per-node tracks scaled with the node's weight (12-unit tracks 12/29 as
long) and the trunks in a channel at the centre (`make layout`, build/gds/tca_array.gds; picture
`doc/tca_array_layout.png`, made by `make png`). `make extracted` extracts it (`signoff extract`, Magic,
capacitance) and merges each node's units into one kit device per finger size with m = the finger count
(`tools/merge_array.py`), which every whole-IP bench then simulates; the tca_array configuration's `merge`
bench holds that merge to the unit-by-unit netlist. `make crossings` runs each block's shortest bench at four
combinations outside the sign-off corners and the whole mixer at ss, 1.08 V, -20 C with rsil and cap_cmim bcs,
and writes `doc/crossings.md`.

## Results

Figures of the clean-clone CI run of commit 5deb203 (`.ci/run` with an empty HOME, 8 cores: `make test`, both
configurations), simulated in ngspice with the kit's models; `doc/datasheet.md` prints the same run row by row.
**ext**: the drawn array as Magic's capacitance extraction (the array's own configuration unit by unit; the whole-IP
and lufhr8 block benches with each node's units merged into one kit device), every other block schematic (signoff
words these rows 'on the schematic', see above). **sch**: schematic only. tt is 1.2 V 27 C; ss_hot ss 1.08 V 85 C;
ss_cold ss 1.08 V -20 C; ff_cold ff 1.32 V -20 C (rsil and cap_cmim corners as in signoff/lufhr8.limits.toml).
**model**: the model's figures (block runs feeding model/), held to a whole-IP transient with the array extracted.
**RTL**, **routed**: the sequencer in Icarus, and through the OpenROAD flow. Mismatch rows: 20 fixed-seed samples at
tt. A row missed at any corner stands in signoff/pending with its figures and cause; `signoff sim
signoff/lufhr8.toml BENCH --corner C` reruns one. The mixer's tones: the wanted at 0.7 mV, the 3fLO and 5fLO tones at
4 mV (differential, open circuit, 50 ohm a side), each HR referred to its own tone.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|
| conversion gain RF pins to I, Q (mixer) | >= 18 dB | 24.87, 24.87 | 21.96, 21.96 | 23.40, 23.40 | 25.05, 25.05 | ext |
| HR3, 3fLO + 8 MHz (mixer) | >= 35 dB | 47.3 | 50.3 | 49.6 | 45.3 | ext |
| HR5, 5fLO + 12 MHz (mixer) | >= 35 dB | 77.6 | 61.8 | 67.1 | 65.6 | ext |
| I/Q phase error (mixer; 0 by symmetry without mismatch) | < 1 deg, stretch | 0.002 | 0.001 | 0.000 | 0.002 | ext |
| supply power, LO running (mixer) | <= 5 mW at tt | 4.74 | | | | ext |
| HR3 worst of 20 samples (hr_mismatch) | >= 32 dB (40 stretch) | 42.21 | | | | ext |
| I/Q phase error, worst of 20 samples (hr_mismatch; gain error <= 0.049 dB, image rejection >= 48.8 dB) | <= 1 deg (project row) | 0.330 | | | | ext |
| offset worst of 20 samples, of 4 pairs (offset) | <= 12 mV | 5.24 | | | | ext |
| DSB NF at 1 MHz, estimate at 290 K (noise) | <= 12 dB | 9.85 | 11.29 | 10.46 | 8.26 | ext |
| ring share of that NF (noise) | <= 1 dB | 0.52 | 0.33 | 0.59 | 0.33 | ext |
| NF without the ring (noise) | | 9.33 | 10.97 | 9.87 | 7.92 | ext |
| F by budget group: source, TCA units and R_f, switches, buffers, ring (noise) | at ss_hot for 11.5 dB: -, 6, 2.5, 2.5, 2 | 1.05, 4.65, 1.63, 1.24, 1.09 | 1.05, 6.35, 2.60, 2.49, 0.98 | 1.05, 4.54, 2.39, 1.72, 1.42 | 1.05, 3.35, 0.94, 0.86, 0.50 | ext |
| bias start-up, worst of 3 events (startup) | <= 2 us | 1.14 | 1.39 | 1.16 | 1.03 | sch |
| start-up driven by the sequencer's RTL: bias settled / lo_rst released (startup, 4th event) | lo_rst after the bias | 1.00 / 2.64 | 1.25 / 2.64 | 1.12 / 2.64 | 1.03 / 2.64 | sch |
| least loop phase margin: boost differential and common mode, CMFB, TCA self-bias (loops) | >= 45 deg (aim 60) | 55.2 | 57.5 | 54.6 | 53.9 | ext |
| 12:29 node gm ratio error, real buffers on b (tca) | <= 1.5 % | 1.79 | 1.91 | 1.55 | 2.28 | ext |
| sum(C_t) at the TCA nodes (tca) | <= 0.65 pF | 2.39 | 2.26 | 2.31 | 2.74 | ext |
| TCA header drop (tca) | >= 0.12 V | 0.397 | 0.242 | 0.156 | 0.528 | ext |
| buffer pair's differential input resistance per side at 4 MHz (cbuf) | <= 200 ohm | 95.0 | 104.4 | 111.1 | 43.9 | sch |
| buffer pair's differential input noise at 1 MHz (cbuf) | <= 5 nV/rtHz | 4.41 | 4.94 | 4.20 | 3.35 | sch |
| baseband pole, 200 fF on each output (cbuf) | 31-53 MHz | 34.2 | 33.0 | 31.9 | 51.4 | sch |
| buffers' least saturation margin (cbuf) | >= 50 mV | 86.9 | 58.6 | 63.2 | 90.2 | sch |
| LO order errors, 4 release points and one by the sequencer's RTL (phasegen) | 0 | 0 | 0 | 0 | 0 | sch |
| LO spacing error (phasegen) | <= 31.3 ps | 2.47 | 4.0 | 4.0 | 1.5 | sch |
| array HR3 worst of 20, ideal edges (tca_array: array) | >= 32 dB | 42.91 | | | | ext |
| merged against unit-by-unit node gm (tca_array: merge) | <= 0.05 % | 0.00001 | 0.00001 | 0.00001 | 0.00003 | ext |
| merged against unit-by-unit node C_o (tca_array: merge) | <= 0.1 fF | 8.65 | 12.23 | 8.65 | 6.40 | ext |
| C_o/gm of a unit (tca_array: merge) | <= 35 ps | 26.2 | 28.4 | 30.3 | 18.5 | ext |
| conversion gain, model / transistors' single tone (model) | | 24.75 / 24.87 | 21.99 / 21.97 | 23.30 / 23.41 | 24.90 / 25.05 | model / ext |
| model gain against the transistors (model) | <= 1 dB | 0.12 | 0.03 | 0.11 | 0.15 | model |
| model HR3 from the tca bench's node gm, ideal edges (tca) | >= 45 dB | 50.0 | 50.2 | 50.9 | 49.2 | model |
| sequencer bench: failures, unknown outputs after reset (seq_sim) | 0, 0 | 0, 0 | | | | RTL |
| sequencer flow: violations; worst setup, hold slack, slow and fast, 5 % derate (seq_flow) | 0; >= 0 ns | 0; 48.90, 0.134 ns | | | | routed |

The drawn array: zero DRC errors in the kit's KLayout deck, an LVS match (Magic and netgen), 7,073 um2; the
planted layout fault (one unit's gate strapped to the neighbouring node) fails LVS, the planted start-up fault
(start-up device on the wrong core line) fails the startup row, the planted model fault (node 0's R_f drawn at the
29-unit width) takes the model's HR3 to 45.4 / 42.3 / 42.9 / 48.1 dB and fails model_hr3 at ss_hot and ss_cold
(`signoff sim ... tca` on a patched copy), and the planted logic fault (ready raised in the cycle that lo_rst falls)
fails the sequencer's bench: the faults checks passed in both configurations. Both configurations end SIGNOFF OPEN:
every failing item (tca_ratio, tca_ring_cap, merge_co) stands in signoff/pending. The four boost amplifiers draw
716 uA at tt (cbuf bench), the four buffer pairs 1.20 mW. `make spread` (doc/merge-spread.md, outside CI,
extracted, 100 samples at tt, run on the first transconductor's bias) shows the merged netlist's node gm spread 1.18x
(12-unit nodes) and 1.27x (29-unit) the unit-by-unit one: the kit draws W and L mismatch once per instance, not
divided by m, so the whole-IP mismatch rows read the array's spread high (pending). Outside the corners see
`doc/crossings.md` (`make crossings` on commit ff45169, schematic): at ff, 1.08 V, 85 C, rsil and cap_cmim wcs the
buffer pair's noise (5.65 nV/rtHz) and pole (23.3 MHz) miss their rows (pending); the whole mixer at ss, 1.08 V,
-20 C, rsil and cap_cmim bcs reads gain 21.67 dB, HR3 41.3 dB, HR5 49.0 dB.

Simulation cost: the clean-clone `.ci/run` of commit 5deb203 on 8 cores took 15.8 minutes of wall time and 96.9
CPU-minutes (user and system, `/usr/bin/time`), within the 150 CPU-minute budget; on 2 cores it would take about
48 minutes (96.9 / 2, an estimate: not run on 2 cores). The clean-clone run of commit 0950298 (the same benches;
docs, the crossings record and the datasheet's text since) gave every figure the same in 14.8 minutes and 91.7
CPU-minutes, that of ded2f0a (one band-exit search for the settling measures) in 15.1 minutes and 94.6, and that
of db056b7 (documents only) in 8.7 minutes and 53.7 CPU-minutes on 8 cores (AMD EPYC), every bench run as many
times and each about 0.55 times as long (`tools/ci_tally.py`: 51.4 minutes in all). The first circuit's last two
runs took 139.0 and 153.5 CPU-minutes: a whole-IP transient of this revision takes ~35 % less (the mixer 6.0-6.8
minutes a run, ~10 before).
Minutes per bench in the run of 5deb203, the sum of each run folder's span (`tools/ci_tally.py`; one thread a run, so
an upper bound of the CPU time; 93.5 in all):

| configuration | bench or fault (runs) | minutes |
|---|---|---|
| lufhr8 | mixer (4) | 25.2 |
| lufhr8 | model (4) | 16.8 |
| lufhr8 | offset (20) | 15.9 |
| lufhr8 | hr_mismatch (20) | 8.5 |
| lufhr8 | noise (4) | 7.2 |
| lufhr8 | phasegen (4) | 6.8 |
| lufhr8 | seq_flow (1), seq_sim (1) | 2.0 |
| lufhr8 | startup (4), loops (4), tca (4), cbuf (4) | 2.3 |
| lufhr8 | faults no_startup, rf_node0_for_29, seq_ready_early | 1.0 |
| tca_array | array (20), merge (4), fault array_gate_slip, DRC, LVS, extraction | 7.9 + 0.3 |
| both | make layout, extracted, unit tests (324) | ~3 |

Each whole-IP run costs about 440 MOS x T x 9 ms at a 5 ps step; the mixer, offset, ring and model decks run with
trapezoidal integration, reltol 1e-3, a 15 ps cap and the KLU solver. The bench clock's edges are smooth (tanh,
32 ps 10-90 %, benches/clock.inc), so that they set no breakpoints. Against a 5 ps gear run of the same deck, the
15 ps deck holds gain and power within 0.002 dB and 0.16 %, HR3 within 0.01 dB at tt but +0.29 dB at ff_cold, and
reads HR5 0.75 dB (tt) and 1.59 dB (ff_cold) high (pending step_control_pair). The mixer's window starts at 110 ns,
where its outputs' start-up tail is within the settledness guard (20 uV at a 4 mV tone, in proportion to the wanted
tone's level: 3.5 uV), so a run covers 360 ns; the model's single tone is read over 90-190.1 ns. The offset deck
settles 35 ns; the hr_mismatch edge run 4 ns.

## Documents

- `doc/datasheet.md`: the figures of a whole sign-off run against the analytic baseline, pins and plots
  (generated by `make datasheet`).
- `doc/design-notes.md`: every design failure met, with its cause and fix.
- `doc/review.md`: the review findings R1-R10, B1-B14, P1-P5, T1-T12 and U1-U5 and the bench, test or run that shows each handled,
  and the case of the second reading of the plan that held.
- `doc/crossings.md`: the blocks outside the sign-off corners (generated by `make crossings`).
- `doc/merge-spread.md`: the node gm spread of the drawn array over 100 mismatch samples at tt, Magic's
  unit-by-unit netlist against the merged one, pooled per weight (generated by `make spread`, outside `make test`).
- `signoff/lufhr8.toml`: benches, cells, the project's own rows and the planted faults; it includes
  `signoff/lufhr8.limits.toml`, the locked specification (corners and every row), kept as an exact copy.
- `signoff/tca_array.toml`: the drawn array's configuration; it includes `signoff/tca_array.limits.toml`, the
  locked row of the array, kept as an exact copy.
