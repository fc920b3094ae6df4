# Design notes

Each design failure met while building lufhr8, with its cause and fix. Figures are from schematic runs
(`signoff sim signoff/lufhr8.toml BENCH --corner CORNER`) unless a note says otherwise.

## Transconductors (tca, tca_array, tca_unit)

- **A gm/ID 12 unit does not fit under the header.** The gm/ID tables (`make tables`, L = 0.25 um) give
  VGS,n + VSG,p = 0.975 V at tt for gm/ID 12, more than the 0.96 V that the rail may take at ss_cold 1.08 V
  with 0.12 V across the header. Fix: the unit runs at gm/ID ~20 (NMOS 4/0.25 um, PMOS 12/0.25 um,
  7.62 uA): vt 0.77 V at tt, 0.92 V at ss_cold. Cost: wide devices, whose output capacitance now dominates
  sum(C_t) (below).
- **12:29 ratio error of 15% at 403.5 MHz.** R_f was 240 kohm per unit with one rsil width on every node;
  the rsil's distributed plate capacitance was then about equal on the 12- and 29-unit nodes and loaded the
  12-unit gates more (0.05% with ideal resistors). Fix: R_f = 60 kohm per unit, equal lengths, width in
  proportion to n_i, so the plate capacitance scales with the node like its conductance: 1.08% at tt.
- **Switch on-resistance did not scale with width.** 6 um as 2 fingers gave 205 ohm against 229 ohm
  expected from the 2.48 um switch: unequal finger widths. Fix: 6 um as 5 fingers of 1.2 um beside the
  2.48 um switch's fingers of 1.24 um (230 against 229 ohm).
- **Open: sum(C_t) is 2.26 pF against 0.65 pF** (tca bench, tt). The inverters' own drain capacitance
  (15-20 fF per unit) reaches t_i through Cout, which is much larger than it; the architecture's per-unit
  budget left this path out. Listed in signoff/pending (tca_ring_cap).
- **gm/ID tables came out constant.** `alterparam` with `reset` dropped the saved device vectors. Fix: one
  device per length in a single sweep.
- **The tables deck found no models.** The shell's PDK variable named another kit. Fix: the script writes
  its own .spiceinit with absolute paths to the kit's compiled device models.

### The quieter transconductor: Cin, the header ratio and R_f

Runs: `signoff sim signoff/lufhr8.toml BENCH --corner C` on this branch (the array as its extraction merged per
node, every other block schematic, the single-ended boost amplifier of each buffer), one change after another;
the noise bench's budget groups in units of F (referred to 290 K).

| step | nf tt | nf ss_hot | without ring ss_hot | F ss_hot: TCA units + R_f, switches, buffers, ring | TCA mW tt |
|---|---|---|---|---|---|
| first cut (Cin 100 fF, hdr_m 50, R_f 60 kohm a unit) | 13.45 | 14.41 | 12.79 | 27.6: 9.53, 4.24, 4.19, 8.58 | 1.748 |
| Cin 200 fF a unit (cin_w 8.11 -> 11.5 um) | 12.74 | 13.63 | 12.02 | 23.1: 7.89, 3.53, 3.45, 7.17 | 1.748 |
| and hdr_m 50 -> 60 | 12.10 | 13.02 | 11.48 | 20.1: 7.18, 2.98, 2.85, 5.99 | 2.083 |
| and R_f x1.5 (rf_l 370.1 -> 555.9 um), kept | 11.68 | 12.51 | 10.97 | 17.8: 6.35, 2.60, 2.50, 5.31 | 2.083 |
| R_f x2 instead (rf_l 740.2 um), not kept | 11.56 | 12.32 | 10.76 | 17.1: 5.99, 2.50, 2.38, 5.14 | 2.083 |

The kept design at ss_cold and ff_cold: nf 12.47 and 9.60 dB (14.30 and 11.51 before). TCA power is
tca_itot_ma x 1.2 V of the tca bench (1.4565 -> 1.7362 mA at tt). The TCA group stays over its 6 of F at ss_hot
(6.35) with R_f x1.5; R_f x2 brings it to 5.99, but leaves the model's HR3 0.37 dB over its row (below).

- **The model's HR3 sets R_f's length.** R_f's rsil plate capacitance grows with its length and moves the
  12:29 ratio at 1206.5 and 2009.5 MHz (tca bench, ratio_err3_pct 1.74 -> 2.24 % at tt from x1.5 to x2). Model HR3
  (tca bench, tt / ss_hot / ss_cold / ff_cold) with Cin and hdr_m changed: 49.98 / 56.87 / 53.55 / 47.58 dB at
  R_f x1, 48.73 / 49.70 / 50.05 / 47.38 at x1.5, 46.40 / 45.37 / 46.27 / 46.45 at x2. Kept x1.5: over 2 dB of margin
  at every corner. Model HR5 falls with it (56.24 -> 52.86 dB at tt, 51.68 at ff_cold).
- **The R_f plate capacitance does not scale with n_i, and that helps the ratio.** The kit's rsil puts
  90 aF/um2 x half its area + 25 aF/um x (length + width) at each end: at one length, the 29-unit node's R_f
  (1.21 um wide) carries 1.67x the 12-unit node's capacitance, not 29/12. A capacitance-scaled pair (29-unit
  R_f 1.51 um x 457.1 um, conductance and capacitance both 29/12 of the 12-unit one, R_f x1) read a worse ratio:
  2.75 % at tt against 2.19 % (model HR3 44.85 dB at tt, 43.95 at ff_cold): the 12-unit nodes' extra capacitance
  offsets part of the 29-unit nodes' larger current loss to their own C_o. Kept one length with widths in
  proportion.
- **The header keeps its drop at 60 copies.** hdr_vsd_v at ss_cold 0.170 -> 0.156 V (row 0.12 V); vt 0.910 ->
  0.924 V. The mirror delivers 54.2 I_ref at ss_cold against 59.6 at tt (.op): the drop is near its knee there.
- **I_ref is 28.65 uA at tt, not 25.** .op of the tca bench's deck: header diode 28.65 uA (21.55 ss_cold, 31.60
  ss_hot, 39.38 ff_cold), mirror 1.708 mA, 10.41 uA a unit (gm_n 189 uS, gm_p 191 uS). The comments said 25 uA.
- **Whole IP at tt after the change** (mixer bench, tt): gain 24.86 dB (22.53), HR3 45.36 dB (46.6), HR5 53.77 dB
  (62.3), power 5.050 mW (4.71): over the 5 mW row with the single-ended boost amplifiers; the architecture's
  budget takes 0.29 mW off with one differential amplifier a pair at 3/4 of their current. Quiescent current
  3.12 mA against the guard's 2.63 mA hand value (within its 25 %).
- **The planted fault rf_node0_for_29 weakened.** Node 0's R_f at the 29-unit width now gives model HR3 46.20 /
  42.53 / 43.33 / 50.15 dB (tt / ss_hot / ss_cold / ff_cold; tca bench on a patched copy): the row fails at ss_hot
  and ss_cold only (the faults check still passes: the row fails). Before the change it read 41.5-44.2 dB. The
  slip's 12:29 error at 1206.5 MHz, which the model's HR3 takes, is 10.6 / 15.0 / 13.4 / 9.4 % (13.1-19.1 % at
  403.5 MHz): a slip of R_f's conductance weighs less where R_f loads its node less, and both the longer R_f and
  the larger Cin make that load smaller. With Cin and hdr_m changed and R_f x1 it read 44.91 (tt) and 45.28 dB
  (ff_cold) already.
- **Other rows of the tca bench** (tt / ss_hot / ss_cold / ff_cold): tca_ratio 2.13 / 2.21 / 1.80 / 2.82 %
  (2.19 / 1.83 / 1.69 / 3.19 before), sum(C_t) 2.39 / 2.26 / 2.31 / 2.74 pF (2.27 / 2.16 / 2.15 / 2.73), TCA
  self-bias loop (loops bench) 64.4 / 68.0 / 61.4 / 64.6 deg, DC gain 27.2-29.4 dB.
- **The merge bench fed the array a fixed 1.25 mA.** The hand value of 50 x 25 uA did not follow the header or
  the corner (with 60 copies the header gives 1.708 mA at tt, 1.167 mA at ss_cold, 1.815 mA at ss_hot). Fix: a
  .op of tca with the real bias block gives the current that feeds vt (benches/merge/header.sp). co_over_gm
  (`signoff sim signoff/tca_array.toml merge --corner C`, extracted unit by unit) 26.21 / 28.37 / 30.30 / 18.46 ps
  at tt / ss_hot / ss_cold / ff_cold, against 32.9 / 37.3 / 28.9 / 29.4 ps at 1.25 mA.
- **The noise bench's groups follow the NF budget.** Each contributor group's part of F and share now print by
  the architecture's groups (model/nf.py BUDGET: part_tca, part_switches, part_buffers, part_ring, part_source,
  part_bias, part_other); the patterns hold for the single-ended boost amplifiers and for one differential
  amplifier a pair (tests/cases/noise). With the old groups the CG device was counted with the amplifiers
  (0.0001 % of F at tt). The decks are plain decks in benches/noise/ and benches/switch_on.sp; the same figures at
  tt on the first-cut netlist (nf 13.4482 dB, ring 2.50337 dB). The comments said the baseband noise read 0.22 dB
  high through K: its part is its output density over the source's DSB output density, K S_bb / mean(source_k),
  which is exact.

## Current buffers, CMFB and bias (cbuf, cbpair, cmfb, bias)

- **Common-gate device at minimum length.** At L = 0.13 um its threshold rose (short-channel) to ~0.47 V,
  the gate sat at 0.76 V and pushed the boost pair's input device into triode. Fix: L = 0.6 um, W = 24 um;
  the gate sits ~0.62 V.
- **The gm-boost loop had two low poles** (phase margin ~25 deg, then 52 deg): the Cb pole and the
  amplifier's output pole, with the mirror halving the gain above its pole. Fix: an Rc-Cc lead zero on the
  Cb pole, a capacitor from the tail node to vdd, and a shorter, wider mirror (10/4 um): 53 deg at tt.
- **rsil `b` misread.** `l` is per segment, so l = 1000u, b = 9 gave 140 kohm, not 14 kohm. Fix: l = 100u.
- **PMOS load with ~0.45 V overdrive** starved the cascode and the output fell to 0.09 V. Fix: load
  10/1 um, cascode 16/0.5 um, vbpc from a 1/2 um diode at 6.25 uA.
- **ss_cold: the buffers collapsed** (first circuit). vcmref and vbref were I R from the constant-gm current,
  which goes as 1/(mu R_B^2), so I R goes as I/gm (about PTAT): vcmref fell to 0.45 V at ss_cold, the
  NMOS-input CMFB's tail had 31 mV against a 145 mV saturation voltage, and the outputs sat at 0.08 V. Fix
  (design law 9): vcmref is vdd/2 from 2 x 40 kohm of rsil, cut off by en, with no capacitor; vbref comes from
  a replica of the buffer's input sink under a source follower, with no capacitor; the CMFB pair runs in weak
  inversion (48/2 um, 6.25 uA tail) with a 12.5 uA bleed through the master diode. Output common mode
  0.543 V at ss_cold (cbuf bench, schematic).
- **vbref over-tracked the core.** With the replica diode at W/L = 1, vbref reached 0.365 V at ss_hot and
  squeezed the boost tail and the loads; a weakly inverted follower adds a Vth(T) spread. Fix: diode W/L 2,
  follower W/L 160 at 25 uA: vbref 0.21 / 0.27 / 0.34 / 0.26 V at tt / ss_cold / ss_hot / ff_cold.
- **The boost pair's input device had no headroom.** Its Vsd is Vsg(pair) - Vgs(common-gate device), whatever
  the b-node level: 12.6 mV at tt. Fix: the common-gate device in weak inversion at W/L 512 (256/0.5 um).
- **The big common-gate device broke the boost loop.** Its gate capacitance with the 14 kohm lead resistor made a
  pole near 8 MHz: 27 deg of margin, input resistance peaking at 893 ohm, and a falsely high pole figure. Fix:
  L = 0.5 um, lead network 3.8 kohm / 3.3 pF, tail capacitor 5.4 pF: margins 56-63 deg (boost), 59-68 deg (CMFB).
- **CMFB loop gain follows the pair's gm/ID, not its current.** Widening the pair for headroom left 30 deg. Fix:
  the bleed through the master diode and a 6.25 uA tail. A CMFB pair at L = 1 um had a higher Vth: its tail fell
  to 38 mV over its saturation voltage at ss_hot (kept at L = 2 um).
- **PMOS bias unit too dense.** At 2/1 um per 5 uA the boost tail had 7 mV of margin at ss_hot. Fix: unit 8/1 um.
- **Cascode bias diode too small.** At 1/2 um the cascode sat 27 mV under its saturation voltage at ss_hot.
  Fix: 1.8/2 um. The buffers' least saturation margin is now a row of the project's own (cb_sat_margin,
  >= 50 mV): 86.9 / 63.2 / 59.5 / 90.6 mV at tt / ss_cold / ss_hot / ff_cold.
- **Stale loop deck.** The boost loop deck's load-gate diode was still sized for the old 10 um load. Fix: it
  follows the load's density.
- **Start-up slow through the references** (first circuit, 2.98 us at ss_cold): vbref settled with tau ~0.6 us
  (15 kohm into a 5 pF reference capacitor and eight 4 pF local filters). Fix: the low-impedance references
  above, no reference capacitor: 1.26 / 1.42 / 1.46 / 1.12 us (startup bench, the worst of three events).
- **The start-up bench's enable events could not fail** (an enable that does nothing printed 0 us). Fix: the post
  prints 4 us unless both currents fall below 1% while en is low and the 50 ns pulse takes them below 50%.
- **The hand currents scaled with rsil alone** (ss_hot: 33.8 uA hand, 28.0 uA run). Fix: they scale as
  1/(mu R_B^2), mu ~ T^-1.5 and rsil's +3100 ppm/K: 20.4 / 31.65 / 35.9 uA hand against 21.6 / 31.6 / 39.4 uA
  run at ss_cold / ss_hot / ff_cold.
- **The start-up hand value missed the crossings.** At ff, 1.08 V, 85 C, rsil wcs the bench printed 4 us with the
  bias working: 23.9 uA delivered against 18.0 uA by hand. The bias block's .op over the kit's corners (ngspice on
  netlist/bias.spice with the TCA header as the itca load) shows why: the core gives 28.7 uA at tt, not the
  square-law 25 uA; at typical rsil it moves under 2 % from -20 to 85 C (mobility's fall and R_B's rise cancel,
  where the 1/(mu R_B^2) rule said -6 to +6 %), within +-4 % over the five processes, and ~6.6 % per 0.12 V of
  supply. Fix: the start-up post's hand value is meas/guards.py core_current, 28.7 uA (R_B,typ / R_B)^2 (1 + 0.55/V
  (vdd - 1.2 V)), within 16 % of the .op at the four corners and four crossings; the 25 % window is unchanged.
  `signoff sim crossings/crossings.toml startup --corner ff_hot_wcs`: 1.506 us, itca 23.9 uA against 20.6 uA
  (schematic); ss_cold_bcs 1.296 us, 31.3 against 36.2 uA. The whole-IP quiescent-current guard keeps its own
  sum of copies (hand_iq_ma), which the corners and crossings pass.
- **Baseband pole set by the input split, not R_L C_L.** The -3 dB point of a buffer pair is mostly set by the
  input current dividing between Cb and the rising input resistance: cutting C_L's area by 11% moved it only
  +2.5%. C_L was 18.1 um square: 34.5 / 31.1 / 33.7 / 52.7 MHz at tt / ss_cold / ss_hot / ff_cold, inside
  31-53 MHz with 0.1 MHz to spare at ss_cold and 0.3 MHz at ff_cold. With the faster boost loop (below) R_L C_L
  sets more of it: C_L 27 um, 34.0 / 31.6 / 33.8 / 52.4 MHz.
- **Buffer input noise above 5 nV/rtHz** (first circuit 12.5 at tt; the boost pair 76%). Three attempts (cbuf
  bench, tt and ss_hot): (1) pair 160/1 um at 60 uA per side, twice the first current: 7.96 and 8.87 nV/rtHz;
  (2) pair 240/1.5 um: 7.72 and 8.58, the input device only 51 mV above saturation; (3) pair 320/1 um with the
  common-gate device at 256/0.5 um (kept): 6.79 and 7.57 (6.42 ss_cold, 5.40 ff_cold). A shorter pair, 80/0.5 um,
  gave 9.16. At ss_hot the pair is ~80% of the noise, with the kit's white gate-noise term ~0.54x the drain
  noise per device; 6.5 nV/rtHz at ss_hot needs ~1.4x the pair current (~+0.4 mW, over 4.8 mW at tt). The row
  cb_noise (5 nV/rtHz) stays in signoff/pending with 5.40-7.57 nV/rtHz.
- **A zero-volt ammeter in the start-up leg** was an ideal source inside the bias block. Fix: removed; the
  start-up bench reads the start-up device's own drain current.
- **The boost loop's slow mode set the outputs' settling after the LO's release.** The loop is of type 2 (the
  amplifier integrates on Cc, the b node on C_in); with the lead zero on the in-node pole (Rc 3.8 kohm, Cc 3.3 pF)
  a step in a b node's DC current (the switches' charge injection at the release) leaves a closed-loop mode of
  Cc (Rc + 1/gm_p) = 15 ns carrying ~1/(1 + gm_p Rc) of the step, seen in the Cc node (gc) of every buffer. In a
  copy of the offset deck (sample 10001, tt, extracted array, run to 100 ns with the b, g and gc nodes saved;
  scratch, not a committed bench) the differential outputs reached 0.1 mV of their final value at ~57 ns (45
  pair -204 uV at 45 ns). Fix: the zero above the in-node pole, 21 MHz (Rc 7.5 kohm, Cc 1.0 pF: slow mode
  8.5 ns), and the tail capacitor 5.4 -> 18 pF, which takes the mirror's pole out of the loop (with the new
  zero, 5.4 pF gave 42.6 deg and 10.8 pF 55.6 deg at tt); C_L 18.1 -> 27 um to put the pole back in 31-53 MHz.
  Boost loop 65.7 / 68.4 / 63.7 / 64.2 deg (crossing 29-43 MHz), CMFB 75.8 / 76.0 / 78.2 / 71.9 deg at tt /
  ss_hot / ss_cold / ff_cold (`signoff sim signoff/lufhr8.toml loops --corner C`); R_in 75.7 / 83.5 / 88.4 /
  37.4 ohm, pole 34.0 / 33.8 / 31.6 / 52.4 MHz, noise 6.79 / 7.58 / 6.42 / 5.40 nV/rtHz, margins unchanged
  (`... cbuf --corner C`); start-up 1.31 / 1.49 / 1.49 / 1.13 us (`... startup --corner C`, was 1.26 / 1.46 /
  1.42 / 1.12). The same offset-deck copy: every pair within 0.1 mV of its final value from 37 ns and within
  20 uV from 47 ns; `signoff sim signoff/lufhr8.toml offset --corner tt --samples 2 --seed 1` (45 ns settle):
  offset_mv 5.225 / 3.416 mV (was 5.155 / 3.344), cycle-to-cycle drift 0.8-10.8 uV (was 1.3-23.5 uV).
  Tried on the way (cbuf and loops decks copied with the changed cells, tt): a shorter mirror (L 4 or 5.5 um
  at the same W/L) took Mp2 to 35-49 mV over its saturation voltage at ss_hot (row 50); Cc 2 pF with Rc
  3.8 kohm left 48.7 deg.
- **The mixer's slower tail is not the boost loop's alone.** In a copy of the mixer deck (tt, extracted array,
  run to 250 ns, the b, g and gc nodes saved, tones and DC fitted over 130-250 ns and subtracted) the new loop
  leaves the I pair's gc node within ~20 uV from ~55 ns, yet the differential outputs keep a tail of time
  constant ~20-25 ns (Q 110 uV at 80 ns, 176 uV with the old loop), which the Q pair's b nodes (b2 - b6
  ~0.3 mV) and boost outputs (~0.5 mV) carry alike with either loop. The TCA header line (itca) and rail (vt)
  move by under 8 uV after the release (probed, new loop); the source of this tail is not found yet. The
  settledness guard of meas/guards.py over 250 ns windows, read on the outs of `signoff sim signoff/lufhr8.toml
  mixer --corner tt` (extracted array), start 80 / 90 / 100 / 110 ns: I 18.9 / 3.9 / 5.4 / 3.2 uV, Q 25.2 /
  12.5 / 1.5 / 4.6 uV with this round's loop; the same deck with the old cells (scratch copy of that run):
  I 45.0 / 27.5 / 16.6 / 8.2 uV, Q 67.4 / 32.3 / 13.6 / 7.5 uV. The 20 uV guard is met from 90 ns (was
  100 ns); at ss_hot from 90 ns (80 ns: 0.0 and 18.5 uV) and at ff_cold from 60 ns (this round's loop).
- **The old loop's peaking had lifted the conversion gain.** Its zero on the in-node pole peaked the buffer's
  response: 10.34 kohm at 4 MHz against 10.05 kohm at 100 kHz (cbuf bench, tt), +0.25 dB; the new loop is flat
  (10.08 kohm). `signoff sim signoff/lufhr8.toml mixer --corner C` with this round's buffers: gain 22.32 / 19.04 /
  22.56 dB, HR3 43.05 / 46.37 / 41.12 dB, HR5 64.75 / 58.62 / 57.56 dB, power 4.71 / 4.40 / 6.83 mW at tt /
  ss_hot / ff_cold (ss_cold not run); the same tt deck with the old cells: gain 22.54 dB, HR3 44.15 dB, HR5
  58.31 dB, 4.71 mW. So -0.22 dB of gain and -1.1 dB of HR3 at tt (ss_hot and ff_cold against the README's
  figures of cc67728: -0.19 / -0.12 dB gain, -0.6 / -0.3 dB HR3), every row still met.
- **The 12:29 ratio against a larger Cb** (tca_ratio, 1.5 %; figures from copies of the tca bench's run decks
  with the changed cells, extracted array). The error goes as 17 C_o,u / C_b: a 29-unit node's own output
  capacitance divides its current against the b node's capacitance 2.4 times more than a 12-unit node's.
  (1) Cb 72 -> 102 um (15.6 pF), loop unchanged: 1.37 % tt, 1.08 % ss_cold, 2.05 % ff_cold. (2) Cb 125 um
  (23.5 pF), loop unchanged: 1.44 % ff_cold. (3) Cb 125 um with the loop retuned (Cc 2.4 pF, Rc 8.2 kohm, tail
  15 pF): 0.95 / 1.06 / 0.84 / 1.44 % at tt / ss_hot / ss_cold / ff_cold, all met, but the in-node pole falls
  to ~4 MHz: the buffer pair's pole 26.5 / 25.8 / 23.7 / 40.6 MHz (row 31-53), boost margin 59.7 / 62.7 /
  59.8 / 56.0 deg, and the settling slower than the old loop's. Not taken: the ratio (2.47 / 2.15 / 1.92 /
  3.64 % at tt / ss_hot / ss_cold / ff_cold with this round's buffers, `signoff sim signoff/lufhr8.toml tca
  --corner C`) stays open; both rows
  need a boost loop that crosses far above the in-node pole of a 3x Cb, or C_o,u cut on the TCA side.
- **Crossing ff, 1.08 V, 85 C, rsil and cap_cmim wcs** (`signoff sim crossings/crossings.toml cbuf --corner
  ff_hot_wcs` and `... loops`): with this round's loop, R_in 146 ohm (was 290; row 200) and boost margin
  68.3 deg; the pair's pole 22.8 MHz (was 23.7; row 31-53), set by R_L and C_L at rsil wcs and 85 C, which the
  four corners' centring (31.6-52.4 MHz) cannot also cover. Open.

### The switch core's comments (sizes unchanged)

Moved from netlist/swcore.spice: the on-resistance is ~1/4 of the node's TCA output impedance at 403.5 MHz, not the
~1/20 first aimed at: 507 / 210 ohm (12 / 29 units) at tt against ~1.9 kohm for a 12-unit node, 1,362 / 566 ohm at
ss_hot (the model bench's sch_ron figures, first transconductor), so 18-20 % of a node's current (37-38 % at
ss_hot) did not reach the buffers; with the transconductor of this revision the model bench reads model_share 0.855
(12 units) and 0.841 (29 units) at tt. Fingers: measured at 403.5 MHz (tt, gate 1.2 V, b at 0.3 V, hand .ac) 554 ohm
and 230 ohm, i.e. 229 vs 230 ohm scaled to 6 um; with 6 um as ng = 2 (3 um fingers) it was 205 ohm, 11 % off.

### The bias block's comments (sizes unchanged)

Figures and trims that stood in netlist/bias.spice's comments, moved here (schematic, `signoff sim signoff/lufhr8.toml
cbuf --corner C` with the single-ended boost amplifiers of the first pairs): vbref 0.21 / 0.27 / 0.34 / 0.26 V and
vcmref 0.54 / 0.61 / 0.54 / 0.67 V at ss_cold / tt / ss_hot / ff_cold; the sink 64 / 90 / 110 / 90 mV above its
Vdsat; Mdr at W/L = 1 gave 86-141 mV and squeezed the boost tail and the loads at ss_hot, W/L = 2 with a 40/1
follower at 50 uA 2-23 mV; the loads and cascodes 63 / 206, 87 / 181, 92 / 63, 106 / 230 mV above Vdsat (1u/2u
left the cascode 27 mV under its Vdsat at ss_hot). The bias gives I_ref 28.65 uA at tt by .op, not the square law's
25 uA (M2's body effect).

### One differential boost amplifier per buffer pair (boost, the common-gate cbuf, cbpair)

Each pair now has one fully differential gm-boost amplifier (netlist/boost.spice) in place of the two
single-ended ones: PMOS pair 1440/0.5 um on a 165 uA tail (33 units of vbp), NMOS loads 20/4 um whose gate m
joins gp and gn through 2 x 30 kohm (differential load Rcm || r_o; common mode diode-connected), Rz-Cz across
gp-gn, and a common-mode loop of its own: a 5 uA PMOS error amplifier (b_j and b_j+4 against vbref) sets the
current an NMOS device sinks from m against one fixed unit, so that the CG gates' common mode moves, not the
amplifier's output against vbref. cbuf keeps the common-gate half (CG 768/0.7 um, sink, cascoded load, Cb);
C_L 14 um. The eight 18 pF tail capacitors are gone. Figures: schematic blocks with the bias block,
`signoff sim signoff/lufhr8.toml cbuf --corner C` and `... loops --corner C`, at tt / ss_hot / ss_cold / ff_cold:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| differential input noise b_j - b_j+4 at 1 MHz (cb_noise, 5) | 4.41 | 4.94 | 4.20 | 3.35 nV/rtHz |
| differential R_in per side, 4 MHz (cb_rin, 200) | 95 | 104 | 111 | 44 ohm |
| common-mode R_in, 4 MHz | 1917 | 2186 | 2072 | 914 ohm |
| pole with 200 fF per pin (cb_pole, 31-53) | 34.2 | 33.0 | 31.9 | 51.4 MHz |
| least Vds - Vdsat (cb_sat_margin, 50) | 86.9 (PMOS load) | 58.6 (input pair) | 63.2 (PMOS load) | 90.2 (sink) mV |
| b nodes' common mode less vbref | -0.19 | -0.08 | -1.02 | -0.20 mV |
| boost supply current, common-mode loop included | 178.9 | 206.3 | 138.5 | 240.3 uA |
| differential loop: DC gain, crossing, margin | 29.7 dB, 28.9 MHz, 55.2 | 28.4, 28.6, 57.5 | 29.3, 25.7, 54.6 | 30.0, 44.9, 53.9 deg |
| common-mode loop: DC gain, crossing, margin | 24.1 dB, 2.37 MHz, 67.9 | 22.6, 2.08, 70.1 | 25.0, 2.55, 64.2 | 23.7, 3.84, 66.5 deg |
| CMFB: crossing, margin | 5.97 MHz, 70.6 | 4.94, 73.5 | 5.23, 72.1 | 9.96, 60.6 deg |

Four amplifiers draw 715.6 uA at tt (limit 732). Start-up (`... startup --corner C`, the b nodes' common mode
within 5 mV of vbref now counted): 1.147 / 1.389 / 1.166 / 1.032 us. Whole IP at tt (`signoff sim
signoff/lufhr8.toml mixer --corner tt`, extracted array, the rest schematic): gain 22.52 dB, HR3 48.90 dB, HR5
68.58 dB, power 4.40 mW (was 22.32 dB, 43.05, 64.75, 4.71 mW); the four pairs' supply 1.200 mW at tt (cbuf bench
p_cb_mw, was 1.512), of which the boost amplifiers 0.859 mW (was 1.17). Noise bench (`... noise --corner C`, with
the ring step moved into pair 0's gate lines, below): nf 11.59 / 13.18 / 12.28 / 10.07 dB and ring term 0.65 /
0.40 / 0.75 / 0.43 dB at tt / ss_hot / ss_cold / ff_cold (was 13.45 / 14.41 / 14.30 / 11.51 and 2.50 / 1.62 / 2.76
/ 1.86); without the ring 10.94 / 12.78 / 11.54 / 9.65 dB, as before. Offset (`... offset --corner tt --samples 20`): worst 5.28 mV (sample 6), drift at most 19.7 uV; the tca
bench's ratio error 1.85 % at tt (was 2.19 %), the b nodes carrying the pair's larger gate capacitance. Input DC
sigma by hand 0.18 mV (netlist/boost.spice); the offset bench's v(b_j) - v(b_j+4) over the same 20 samples (LO
running): sigma 0.143 / 0.188 / 0.163 / 0.157 mV for the I / 45 / Q / 135 pairs, at most 0.51 mV. What was met
on the way:

- **A common-mode loop that integrates on the gate lines cannot hold the b nodes.** With current-source loads
  the CG gates' common mode is a high-impedance node of ~1.5 pF; a loop crossing at 3 MHz there has ~28 uS of
  transconductance, so 1 uA of mismatch between tail and loads moves the b nodes by ~36 mV. Fix: the loads
  diode-connected for the common mode through Rcm (resistive, ~1/(2 gm_n)), the loop's integrator on the error
  amplifier's output (Cc), the actuator a current into m whose share through Rcm sets the gates below m.
- **The first actuator, a PMOS from vdd, could not serve both supplies.** Its gate (the error amplifier's
  output) had to sit below the b-side inputs' drains at 1.32 V and above the mirror's saturation at 1.08 V: the
  inputs went into triode at tt and ff_cold, the mirror at ss_hot, and the b nodes sat 10-24 mV off vbref. Fix:
  an NMOS actuator at the mirror's density (its gate near the diode's), a fixed PMOS unit into m: b nodes within
  1.1 mV of vbref at the four corners. A 4 um long mirror gave the loop 34 V/V at its first stage and 1-4 mV of
  static error; 8 um.
- **The input pair's headroom.** Its Vsd is its Vsg less the CG device's Vgs, whatever the b level: a 1920/0.7 um
  pair (the least noise) with the CG at 256/0.5 um had 5 mV over Vdsat at ss_hot. Fix: the CG at 768/0.7 um
  (Vgs -49 mV at ss_hot in a one-device deck; at the same W a longer L gains little) and the pair at
  1440/0.5 um: 58.6 mV.
- **The pole with the next stage's 200 fF** (review finding T3). The input side, Cb with the pair's gates (~2.3 pF)
  against R_in, and the output devices' drains now set most of it: with the pair at 1920/0.5 um and the CG at
  1024/1 um the pair's pole was 28.8 MHz at ss_cold with no C_L at all (output side alone 23.5 MHz); the CG at
  512/0.8 um gave 37.3 MHz but 36.5 mV of pair headroom at ss_hot. Fix: the sizes above and C_L 27 -> 14 um: 31.9-51.4 MHz.
- **The CMFB lost its margin to the new common mode** (41.3 deg at ff_cold with loads 32/8 um, Rcm 2 x 40 kohm and
  C_L 27 um; 52.1 deg with loads 20/4 um and C_L 14 um): above the pole of m (Rcm/2 with the loads' gates) the gate
  lines' common mode is high-impedance again, and the CG devices' gate-drain coupling left a notch near 8-15 MHz in
  the CMFB's loop. Fix: loads 20/4 um and Rcm 2 x 30 kohm (CMFB 60.6-73.5 deg). Rz-Cz from each gate line to m (in
  place of across) mended the CMFB (72.5 deg) but put a right-half-plane zero in the common-mode loop (33.9 deg).
- **Differential loop margin under the 60 deg aim** (row 45): 53.9-57.5 deg. The dominant pole is the b nodes'
  Miller capacitance (the pair's 0.77 pF gate-drain overlap, for 1920 um, times the gain); the b node's own pole
  (gm_cg over ~12 pF) and the gate lines (CG gate, pair drains) sit near the 25-45 MHz crossing. Attempts (loop
  deck copies, tt unless named): (1) Rz-Cz: Cz 40 um with 2 Rz 7 kohm gives 60.6 deg but R_in 170 ohm at ss_cold
  (Cz 25 um: 118 ohm); 2 Rz from 2.8 to 11 kohm moves the margin by 5 deg at most; (2) neutralising capacitors
  inp-gn, inn-gp of 0.34-0.94 pF: 42-48 deg; (3) sizes: the pair at L 0.5 against 0.7 um with the CG at 1024/1
  against 768/1 um +2.8 deg, the CG at 256/0.5 against 768/1 um +1.3 deg (crossing 25 -> 32 MHz), Rcm 2 x 20
  against 2 x 40 kohm +2.3 deg. Kept Cz 25 um.
- **The kit's gate-noise term of the input devices** ('igig' in ngspice's device list) is flat from 0.1 to 10 MHz,
  0.61x the drain term in amplitude, and moves neither with finger count nor from L 0.5 to 0.7 um; it is 26 % of
  the pair's noise power. A single device with its gate on an ideal source (the tables' way) does not show it:
  sizes were set from the cbuf bench's own .noise. At ss_hot the pair is 86 % of the 4.94 nV/rtHz, its loads
  13 %: loads of 10/2 um gave 5.06 nV/rtHz, 14/2.8 um 4.99; the pair's own noise is 2.8 % lower at 1920 um than
  at 1440 um.
- **Offset settle.** The same offset decks (tt, seeds 1 and 2) rerun with 70 ns of settling: the 2-cycle mean from
  35 ns within 0.021 mV of that from 70 ns on every pair (0.013 mV from 40 ns, 0.040 mV from 30 ns). tsettle
  40 -> 35 ns; 20 samples took 12.1 CPU-minutes.
- **Noise bench ring step (stop-gap).** The old step drove each buffer's local reference (vrefl), which no longer
  exists. It now steps 1 uA into gp and out of gn of pair 0 (an input-referred differential offset of ~2 I/gm_p,
  b0 - b4 0.78 mV at tt), which drives no current into the b nodes; the rebuilt ring step (a differential source in
  series with the amplifier's inputs, review finding U4) is not made here. The noise bench's device groups do not
  name the amplifier (xp*.xa.*): its frozen-run share (under 0.1 %) falls in 'other'.
- **Crossing ff, 1.08 V, 85 C, rsil and cap_cmim wcs** (`signoff sim crossings/crossings.toml startup|cbuf --corner
  ff_hot_wcs`): start-up 1.494 us and the enable events pass (pairs at 0.21 % while en is low, was 1.24 % with the
  tail capacitors); R_in 189 ohm (row 200), noise 5.65 nV/rtHz (row 5), pole 23.3 MHz (row 31-53): not sign-off
  corners, open.

## LO phase generator (clkbuf, dff, divider, retimer, shaper, lodrv, phasegen)

- **Reset state wrong at the operating point.** The ckb hop flop had no reset: at the .op its slave was
  transparent (ckb high), rbB came up high, divider B ran inside the reset and lo1, lo4 and lo6 were on at
  t = 0. Fix: the hop flop is reset from rst too; its release is not timed by that reset (the reset lets go
  1-2 clocks before its input rises, while it already holds 0).
- **LO edges of 58 ps at tt**: final driver stage 5/10 um. Fix: 10/20 um, 39 ps at tt.
- **Overlap of 75 ps at tt**: the shaper's b-input inverter (0.3/0.6 um) too weak. Fix: 0.85/1.7 um and a
  3 um NAND PMOS on that input: 18 ps.
- **Release points missed the flop's sampling window**: a 0.5/1 um rst inverter drove six reset gates, so
  the flip instant sat ~270 ps before the ck edge. Fix: 2/4 um, release points at the bisected flip instant.
- **Slow clock edges** (clkbuf 2/4 um: 64 ps edges, 44 ps delay). Fix: 4/8 um.
- **Open: 308 MOS against the 170 planned**, and 51 ps switch-gate edges at ss_cold against 40 ps.

## The drawn array (tca_array; layout/tca_array.py, signoff/tca_array.toml)

Figures from `signoff run signoff/tca_array.toml` and `signoff sim signoff/lufhr8.toml tca --corner tt`
(extracted: Magic's capacitance extraction of the drawn array) unless a note says otherwise.

- **Both sides' tracks side by side.** The first placement put all eight nodes in every band, so the rfp and
  rfn nodes' tracks ran next to each other: ratio error 23.6%, HR3 27 dB (array bench, tt, mismatch off).
  Fix: one side per band.
- **Full-length tracks on every node** (design law 10): with the sides apart the ratio error was still 3.9% /
  5.6% (403.5 / 1206.5 MHz). Fix: trunks in a channel at the centre and 12-unit tracks 12/29 as long (partly
  dummy wiring).
- **Node 0's gate and drain tracks coupled across the rail.** Trimming the 12-unit tracks on the tca bench took
  ratio_err_pct from 1.96% to 1.71% and 1.56%; putting the 29-unit tracks next to the rail took it to 0.73%
  (0.73% extracted against 1.08% on the schematic, ideal b sources).
- **LVS kept a dummy PMOS whose gate was on vss.** Fix: dummy gates split, NMOS gates to vss, PMOS gates to vt.
- **First DRC pass:** pSD 0.27 um from the NMOS gate (0.30 needed; NMOS moved up 0.05 um), minimum Metal2 and
  Metal3 areas, via end caps, one via off grid. Fixed in the script.
- **The array bench took ~100 s a sample**: twelve .ac runs, each solving an operating point over ~2,700 devices
  with gmin stepping. Fix: one .ac sweep (`ac lin 3`: `ac lin 2` gave one point), the C_o/gm probe moved to the
  merge bench.
- **The merged extraction with the schematic's form (w = 4 um, ng = 2, m = n_i) put node gm 3.2% off** the
  unit-by-unit netlist. Fix: one kit device per finger size with m = the node's finger count: 0.031%.
- **Open: C_o of a merged node is 7-13 fF above the unit-by-unit one** (merge bench, row merge_co, 0.1 fF).
  Three attempts: w = 4 um, ng = 2, m = n_i (29 fF off); one device per finger size with m = finger count
  (9.0 fF off at tt, kept); devices split by the terminal Magic put the node on (8.65 fF). The same devices
  written out as separate m = 1 instances differ by 0 fF and 1.7e-5% in gm: the kit's PSP device under m
  shows 2.7-3.9% more drain capacitance than as many separate instances. The schematic uses m as well.
- **C_o/gm of a unit 37.7 ps at tt, 42.7 at ss_hot** (33.0 ss_cold, 33.6 ff_cold; design law 4 and row
  co_over_gm: 35 ps at every corner). Cause, from Magic's netlist and the merge bench's deck run by hand on it
  (tt): of the unit's 11.4 fF, 8.65 fF is the devices' own (6.4 fF intrinsic, 2.26 fF drain junctions at the least
  drain area of the finger pairs), 2.7 fF the wiring. Magic on one unit cell alone gives 1.0 fF to vt, 0.45 fF to vss
  and 0.3 fF to g, most of it each drain's Metal1 finger between two source fingers 0.47 um away along the whole
  finger; in the array 0.65-0.8 fF goes to the g nets, half of it from the lower row's drain stubs, which crossed
  every g track and ran beside the upper row's gate stubs; the rest is tracks and trunks.
  Three attempts, figures from `signoff sim signoff/tca_array.toml merge --corner tt|ss_hot` (extracted, largest
  over the nodes) and `signoff sim signoff/lufhr8.toml tca --corner tt` (ratio_err_pct, 2.49% before):
  1. Staggered contacts (sources on the half of the finger next to their rail, drains on the half next to the
     strap), same W, L and drain area: 33.9 ps tt, 38.4 ss_hot, C_o 10.27 fF; ratio 2.44%.
  2. The wiring redrawn: the g tracks across the vss rail, each row's own o tracks over its PMOS just past the
     strap, so no drain stub crosses a g track and no gate stub an o track; 29-unit widths 0.485 um (0.2 x 29/12);
     the two sides' trunks 2.5 um apart: 32.9 ps tt, 37.3 ss_hot, C_o 9.98 fF; but ratio 2.55% (the 12-unit o
     tracks outermost, facing the other side's across the vt rail, and the 12:29 phase needs the 12-unit nodes'
     C_o at or below the 29-unit ones').
  3. Drain contacts cut to the 0.68 um (NMOS) and 0.75 um (PMOS) next to the strap, and the o track order 29, 12,
     29, 12 from the strap (1, 0, 2, 3): 32.7 ps tt, 37.0 ss_hot, 28.6 ss_cold, 29.2 ff_cold, C_o 9.89 fF; ratio
     2.49% tt (2.4896 against 2.4905 for the first wiring on the same bench), but 2.62 / 2.18 / 3.46% at ss_hot /
     ss_cold / ff_cold against 2.17 / 1.93 / 3.67%: the two 12-unit nodes sat in different places (inner and
     outermost) and their phases parted by 0.35-0.5 degrees at ss_hot. Fix, in the same attempt: the order
     alternates between the two rows of a band (1, 0, 3, 2 above the rail, 2, 3, 0, 1 below), so the nodes of one
     weight share the same two places: 32.9 ps tt, 37.3 ss_hot, 28.9 ss_cold, 29.4 ff_cold, C_o 9.97 fF; ratio
     2.21 / 1.84 / 1.70 / 3.21% (tt / ss_hot / ss_cold / ff_cold), ratio_err3 1.46% tt (1.76% before).
     Array bench at tt (`signoff sim signoff/tca_array.toml array --corner tt`, extracted): HR3 50.5 dB with no
     samples, worst of 20 samples 42.6 dB (order 1, 0, 2, 3: 47.0 and 41.0; the first wiring 45.7 and 40.5; row
     hr3_mismatch_array, 32 dB).
  Kept: attempt 3 with the alternating order, DRC and LVS clean (`signoff run signoff/tca_array.toml --only
  drc,lvs`). **Still missed at ss_hot** (37.3 ps, row co_over_gm pending): the devices alone give 32.4 ps there,
  so 35 ps leaves 0.7 fF of wiring a unit, about what the unit cell's own Metal1 takes (0.5 fF, Magic on one unit
  alone); the wiring left is 1.3 fF a unit on the worst node. Further cuts by layout are tenths of a fF (a gate
  bar at the PMOS end instead of under the strap: 0.02 fF); the rest is law 4's second step, a smaller unit,
  bounded by HR3 worst of 20.
- **The track order and F12** (moved here from the layout script's docstring) were set on the lufhr8 tca bench with
  the extraction merged (`signoff sim signoff/lufhr8.toml tca --corner C`, ratio_err_pct, tt / ss_hot / ss_cold /
  ff_cold; the first wiring 2.49 / 2.17 / 1.93 / 3.67%): with one order in both rows 2.55% tt (1, 2, 0, 3), 2.49 /
  2.62 / 2.18 / 3.46% (1, 0, 2, 3: the outermost 12-unit node's phase 0.35-0.5 degrees off the inner one's at
  ss_hot), 2.31% tt (1, 0, 3, 2, one 29-unit node outermost, its C_o 0.3 fF a unit higher); with the alternating
  order kept 2.21 / 1.84 / 1.70 / 3.21%; a longer 12-unit o track raises it (2.84% at F12 = 1.2, order 1, 2, 0, 3), a
  longer 12-unit g track barely moves it; F12 = 0.76 is about the least that reaches the units. Of the unit's 10.0 fF
  of C_o at tt, 8.65 fF is the devices' own (the merge bench's deck on Magic's netlist with every capacitor taken
  out; 6.4 fF with the drain junctions scaled to nothing too) and 0.5 fF the unit cell's own wiring (Magic on one
  unit cell alone: 0.15 fF to g, 0.19 to vss, 0.17 to vt).
- **NF with the kept layout** (`signoff sim signoff/lufhr8.toml noise --corner C`, extracted, buffers of the first
  wiring's runs, 10 ps gear ring deck): nf 13.41 dB at tt (13.57 with the first wiring), 14.41 dB at ss_hot (14.60);
  ring term 2.46 and 1.62 dB; at tt the TCA units are 28 % of F, the buffers' sources and loads 9 %, the switch terms
  9.5 %, the ring 43 %. The C_o cut is the NF's third recorded attempt (with the buffer pair's three): nf stays
  pending.
- **The merged netlist spreads more than the unit-by-unit one** (`make spread`, doc/merge-spread.md: the merge
  bench at tt, 100 mismatch samples, each netlist pooled per weight): sigma of node |gm| 0.960% merged against
  0.816% unit by unit for the 12-unit nodes, 0.635% against 0.502% for the 29-unit ones (unit / merged 0.85 and
  0.79, +- 0.04). Cause: the kit draws the W and L mismatch (sg13g2_lv_*_dw_mm 4 nm, dl_mm 2 nm in
  sg13g2_moslv_mismatch.lib) once per instance, with a sigma not divided by m, so a merged device moves all its
  node's fingers together, where Magic's fingers draw one each; delvto and factuo are divided by sqrt(m l w) and
  agree. Shown by a hand run (the merge bench's deck on the merged netlist alone, seeds 1..100, with those four
  parameters set to 0 by a .param after the header): 0.803% and 0.485%, the unit-by-unit figures within their
  error. The schematic's m = n_i devices carry the same excess, so the mismatch rows of the whole IP read the
  array's spread high. Open (signoff/pending, merge_spread).

## Benches and measurement (this round)

- **The mixer window started before the outputs had settled.** With the settledness guard (first and last LO
  cycle of the window, fitted tones subtracted, 20 uV), the tt run read 957 uV (I) and 2,490 uV (Q) of drift
  from 30 ns (first circuit's buffers). With the buffers of this round the Q output's start-up tail is 6.6 mV
  at 20 ns with a time constant of ~17 ns: 0.385 mV at 50 ns, 0.084 mV at 80 ns, under 0.01 mV from 110 ns (I
  settles first) (cycle means of `signoff sim signoff/lufhr8.toml mixer --corner tt`, schematic array). Fix:
  the window runs 110-360 ns (250 ns, whole periods of 4, 8 and 12 MHz). Cost: 80 ns more per mixer run.
- **The offset deck's 80 ns settle had never been measured.** The output common mode steps ~1.5 mV at the LO's
  release and the common-mode loop brings it back with tau ~22 ns; through mismatch the differential outputs
  carry the same tail (2.4 mV at 17 ns, sample 10002, Q). Fix: 70 ns, measured (the 2-cycle mean from 70 ns is
  within 0.10 mV of the 8-cycle mean from 80 ns; 0.20 mV from 60 ns), DC over 2 LO cycles, behind the 0.1 mV
  settledness guard: sample 10001 7.572 -> 7.540 mV, 10002 8.924 -> 8.887 mV (first circuit's buffers).
- **The ring step had not settled where it was read.** 40 ns after the step the 45 pair still drifted 0.2-0.3 mV
  from cycle to cycle (first circuit, 120 ns deck); 37 ns after it, 100.5 uV (this round's buffers, tt). Fix: the
  step at 10 ns (with no mismatch the differential outputs are 0 before it by symmetry), read over 2 LO cycles
  ending 57 ns after it, behind the 0.1 mV settledness guard.
- **A time step cap alone saves nothing.** The 5 ps cap is nearly the step that reltol = 1e-4 chooses: 60 ns of
  the tt mixer deck took 13,855 timepoints with the cap and the same 13,855 without it, and 11,030 (more
  rejected, more CPU) with a 25 ps cap (ngspice on the deck of `signoff sim ... mixer --corner tt`, schematic).
  reltol = 1e-3 with a 25 ps cap took half the CPU but moved HR5 by -0.34 dB at tt and +2.0 dB at ff_cold, over
  the 0.1 dB allowed. Kept: reltol = 1e-3 with a 10 ps cap in the mixer, offset and ring decks, 0.59x the CPU at
  tt; before/after pairs below.
- **Before/after pairs of the step control and windows** (schematic array except where named):
  - mixer, 5 ps cap and reltol 1e-4 -> reltol 1e-3 with a 10 ps cap, window 30-280 ns (`signoff sim
    signoff/lufhr8.toml mixer --corner C`): tt gain 22.567 -> 22.563 dB (Q 22.521 -> 22.518), HR3 41.156 ->
    41.115 dB, HR5 48.304 -> 48.234 dB, power 4.7076 -> 4.7096 mW, 1,378 -> 810 CPU-s; ff_cold gain 22.668 ->
    22.664 dB, HR3 41.589 -> 41.539 dB, HR5 58.068 -> 57.934 dB (-0.134 dB: over the 0.1 dB allowed, listed in
    signoff/pending), power 6.8214 -> 6.8268 mW, 1,772 -> 766 CPU-s. reltol 3e-4 with a 25 ps cap held every
    figure at tt (HR5 -0.03 dB) for 1,080 CPU-s; not run at ff_cold.
  - mixer window 30-280 ns -> 110-360 ns: no pair; the 30 ns window trips the settledness guard (above).
  - ring step, 60 ns step read over 8 cycles to 120 ns at a 5 ps cap -> 10 ns step read over 2 cycles to
    67.1 ns with reltol 1e-3 and a 10 ps cap (noise bench, extracted array): tt nf 13.563 -> 13.568 dB, ring
    term 2.434 -> 2.431 dB, 760 -> 317 CPU-s; ff_cold nf 11.662 -> 11.678 dB, ring 1.848 -> 1.850 dB,
    842 -> 288 CPU-s.
  - offset, 5 ps cap -> reltol 1e-3 with a 10 ps cap, 70 ns settle (`signoff sim signoff/lufhr8.toml offset
    --corner tt --samples 2 --seed 1`, extracted array): offset_mv 5.1926 -> 5.1975 mV (sample 10001), every
    pair within 0.005 mV, 433 -> 239 CPU-s a sample. Settle 70 -> 45 ns read on the same runs: 5.198 -> 5.155
    and 3.397 -> 3.344 mV, every pair within 0.126 mV. Not run at ff_cold (the offset row runs at tt).
- **The 10 ps gear step moved HR5 by -0.26 dB once the window had settled** (110-360 ns), against the 5 ps run
  (gear, reltol 1e-4): the numerical scatter of a 58 dB HR5 is of the order of the 0.1 dB allowed. Pairs on the
  110-360 ns window (`signoff sim signoff/lufhr8.toml mixer --corner C` on scratch copies of the deck, extracted
  array of the first wiring; CPU-s of one run with the machine loaded ~8 of 8):

  | step control | tt gain / HR3 / HR5 dB, power mW | ff_cold gain / HR3 / HR5 dB, power mW | CPU-s tt, ff_cold |
  |---|---|---|---|
  | gear, reltol 1e-4, 5 ps (reference) | 22.5441 / 44.1761 / 58.5632, 4.70759 | 22.6884 / 41.4498 / 58.4816, 6.82151 | 2112, 2494 |
  | gear, 1e-3, 10 ps (the deck before) | 22.5405 / 44.145 / 58.3067 (-0.26), 4.70948 | (CI run of cc67728) 22.68 / 41.40 / 58.31 | 1252, - |
  | trap, 1e-3, 10 ps | 22.5444 / 44.203 / 58.5599, 4.71069 | 22.6882 / 41.3928 / 58.3512 (-0.13), 6.82881 | 1170, 1067 |
  | trap, 3e-4, 15 ps | 22.5439 / 44.1945 / 58.954 (+0.39), 4.7113 | 22.6901 / 41.3374 (-0.11) / 58.5478, 6.82786 | 1125, 1340 |
  | **trap, 1e-3, 15 ps (kept)** | 22.5454 / 44.1519 / 58.379 (-0.18), 4.71268 | 22.6881 / 41.4021 / 58.361 (-0.12), 6.83536 | 817, 863 |
  | trap, 1e-3, 20 ps | 22.5467 / 44.1783 / 57.5652 (-1.00), 4.71725 | 22.6865 / 41.5048 / 57.1202 (-1.36), 6.83156 | 696, 825 |

  No setting tried holds HR5 within 0.1 dB at both corners; gain (0.002 dB), HR3 (0.05 dB) and power (0.2 %) hold
  with the kept one, which costs 0.39x the reference and 0.65x the deck before, and misses HR5 by 0.08 dB at tt and
  0.02 dB at ff_cold (signoff/pending, step_control_pair). The same step control in the offset deck (`... offset
  --corner C --samples 2 --seed 1`, 45 ns settle): every pair within 0.007 mV of the 5 ps run at tt and 0.013 mV at
  ff_cold, 0.43x its CPU; in the ring deck (`... noise --corner C`): tt nf 13.568 -> 13.572 dB, ring term 2.431 ->
  2.438 dB; ff_cold nf 11.678 -> 11.677 dB, ring 1.850 -> 1.852 dB against the 10 ps gear deck. The offset settle
  70 -> 45 ns at ff_cold (kept step control): every pair within 0.018 mV.
- **The mixer's remaining start-up tail comes with the RF tones.** With the tones off (a copy of the mixer deck with
  arf = 0, tt, no mismatch, this round's buffers, run to 150 ns) the differential outputs sit within 0.3 uV of their
  final value from 10 ns; with the tones on they carry a ~20-25 ns tail (guard met from 90 ns at tt). The tones
  start at 0 and the IF tones at the LO's release, so the tail is the IF path's or the RF stage's response to
  that start, not the LO's charge injection; its stage is not found yet.
- **Mixer window, before/after** (the same runs, `signoff sim signoff/lufhr8.toml mixer --corner C`, this round's
  buffers and array layout, trapezoidal 15 ps deck, the post's window moved): 110-360 -> 90-340 ns: tt gain
  22.5370 -> 22.5368 dB, HR3 46.451 -> 46.462 dB, HR5 61.784 -> 61.733 dB, power 4.7127 mW both, guard drift 2.1 / 1.9
  -> 4.3 / 12.4 uV; ff_cold gain 22.7911 both, HR3 43.616 -> 43.619 dB, HR5 53.834 -> 53.816 dB, drift under 1 uV;
  ss_cold HR3 49.979 -> 49.934 dB, HR5 59.392 -> 59.209 dB (-0.18), drift 3.9 / 1.3 -> 0.6 / 16.8 uV. From 80 ns
  the guard trips at tt and ss_cold (25.9, 29.7 uV). Kept: the 110 ns start, which the 90 ns window's figures
  confirm at tt and ff_cold (within 0.06 dB) and which leaves the guard 18 uV of margin; 90 ns would save 20 ns of
  360 with 3 uV of margin at ss_cold.
- **The offset deck's settle, 45 -> 40 ns**, with this round's buffers (boost loop slow mode ~8.5 ns): the 2-cycle
  means recomputed from 35, 37 and 40 ns on the runs of `signoff sim signoff/lufhr8.toml offset --corner C --samples
  2 --seed 1` (45 ns deck): from 40 ns every pair within 0.036 mV of the 45 ns figure at tt and 0.006 mV at ff_cold,
  offset_mv 5.2556 -> 5.2498 and 3.4485 -> 3.4354 mV at tt, 4.7867 -> 4.7895 and 2.9656 -> 2.9675 mV at ff_cold,
  guard drift 26 uV at most; from 35 ns 0.111 mV. Kept: 40 ns.
- **A smooth onset of the RF tones lengthened the mixer's start-up tail** (fourth attempt on the mixer's run
  time). A copy of the mixer deck whose three tones rise under a 30 ns raised-cosine envelope (the same 50 ohm
  sources; `signoff sim` of the copy at tt, extracted array, run to 360 ns, the post's window moved on the same
  run): settledness drift I / Q from a 90 ns start 24.3 / 31.0 uV (trips the 20 uV guard; 4.3 / 12.4 uV with the
  tones switched on at 0), from 100 ns 2.9 / 15.4 uV, from 110 ns 6.2 / 2.3 uV; figures from 110 ns gain 22.5369
  dB, HR3 46.437 dB, HR5 61.951 dB (the deck's own 22.5370 / 46.451 / 61.784). Cause: the tail is the IF path's
  slow mode (~20-25 ns) excited by the IF tones' start, and a 30 ns envelope is short against the 250 ns IF
  period, so it removes nothing of that start and only delays it. Not kept.
- **The noise bench spent ~6 s of Python a phase** reading ngspice's per-device print: meas/noiseparts.py told
  device totals from their parts by testing every name against every other (O(n^2) on ~4,000 names). Fix: one
  set of the prefixes that end at an underscore; the same 284 devices and sums on devs_bb0.txt of a tt run, 5.9 s
  -> 0.5 s a file, about 50 s of the bench's 255 s span at tt.
- **KLU in the whole-IP transients** (mixer, offset and the noise bench's ring deck; the .noise decks keep the
  default solver, which KLU breaks). Same decks otherwise; `signoff sim` at tt, extracted array, the machine shared
  with other runs: offset nominal run 3,913 timepoints and 15,133 iterations with either solver, transient 114.6
  -> 104.0 CPU-s; offset samples 10001 / 10002 (`--samples 2 --seed 1`) offset_mv 5.2498 / 3.4354 mV with either,
  225 -> 212 s a sample; mixer gain 22.537 dB, HR3 46.451 dB, HR5 61.784 dB, power 4.7127 mW, drift 2.10 / 1.87 uV
  with either, 31,083 timepoints, a 750 s span (without KLU: 768 CPU-s in another `signoff sim` run of the same deck at tt that morning, ~840 s a run
  in the CI run of eca978e); noise nf
  13.4508 dB and ring gains with either, ring deck 145 -> 127 s. KLU's first operating-point attempt reports a
  singular matrix and completes by gmin stepping, to the same operating point (iq_op 2.8418 mA). The edge run of
  hr_mismatch (gear, reltol 1e-4, 5 ps cap, phase generator alone) gained nothing (26.5-28.6 s either way): not
  changed.
- **The whole CI ran over its CPU budget with the model and sequencer benches in.** The clean-clone `.ci/run` of
  52c7d5f took 162.7 CPU-minutes and 25.3 minutes of wall time on 8 cores (146.6 and 22.7 for eca978e before them):
  the model bench added 23.0, the flow 2.7; KLU, the noise bench's linear-time print reader and the shorter phase
  generator releases took back ~13 (mixer 56.2 -> 51.4, noise 20.9 -> 13.5, phasegen 14.2 -> 8.8 minutes of run
  spans). Cause: the whole IP costs ~2.1 CPU-s a simulated ns (~440 MOS; 85 % of the CPU is the devices'
  evaluation), and the guards need 360 ns a mixer run, 45 ns an offset sample and 170 ns a model run. With the
  bench clock's smooth edges (below) and the model on a 15 ps cap, the clean-clone run of 159c9ac took 153.5
  CPU-minutes and 24.7 minutes of wall time (mixer 43.8, offset 30.3, model 25.1 minutes of run spans): still 3.5
  over (pending ci_cost, with the attempts). The run of 4ab409a an hour later, with the same benches and figures,
  took 139.0 CPU-minutes and 21.5 minutes (mixer 38.8, offset 27.6, model 22.4): the spread from the machine's
  load straddles the budget, so ci_cost stays open.
- **The bench clock's corners cost a fifth of every whole-IP transient.** The PULSE clock's four corners a
  period are breakpoints, where ngspice lands a timepoint and restarts from a cut step: 86 timepoints a ns in the
  mixer deck against 67 from its 15 ps cap alone. Fix: benches/stimulus.inc drives clkp and clkn as complementary
  tanh edges of the same 32 ps 10-90 % time (40 ps trapezoid ramps before), no breakpoints. Pairs, PULSE ->
  smooth clock, the same decks otherwise (`signoff sim`, extracted array, the machine shared): offset nominal tt
  3,913 -> 3,038 timepoints, 15,133 -> 12,317 iterations; offset samples 10001 / 10002 (tt, `--samples 2 --seed
  1`) 5.2498 -> 5.2465 and 3.4354 -> 3.4288 mV, drift 26 uV at most either way; mixer tt gain 22.537 -> 22.534 dB,
  HR3 46.451 -> 46.566 dB, HR5 61.784 -> 62.323 dB, power 4.7127 -> 4.7146 mW, LO spacing in the deck 2.17 ->
  3.13 ps, 750 -> 626 s; mixer ff_cold (against the CI run of 52c7d5f) gain 22.7911 -> 22.791 dB, HR3 43.616 ->
  43.774 dB, HR5 53.834 -> 54.172 dB, power 6.8353 -> 6.8365 mW, 815 -> 668 s; model tt tran_gain 22.485 -> 22.434
  dB, gain_error 0.100 -> 0.049 dB; noise tt nf 13.4508 -> 13.4482 dB, ring 2.510 -> 2.503 dB, ring deck 127 ->
  116 s. The step-control pair against a 5 ps gear run (reltol 1e-4), both with the smooth clock: tt gain 22.536,
  HR3 46.542, HR5 62.237 dB, power 4.7104 mW (the 15 ps deck -0.002, +0.024, +0.086 dB, +0.09 %); ff_cold 22.791,
  43.615, 53.859 dB, 6.8255 mW (0.000, +0.159, +0.313 dB, +0.16 %). With the PULSE clock the 15 ps deck stood at
  -0.18 dB (tt) and -0.12 dB (ff_cold) on HR5: tt is now within the 0.1 dB allowed, ff_cold further from it
  (pending step_control_pair). The clock's shape moves the 5 ps reference itself by +0.28 dB HR5 at tt. Kept: the
  smooth clock, for the CI budget.
- **HR5 at ff_cold fell to 53.8 dB** with this round's buffers and array layout together (58.3 dB in the CI run of
  cc67728; 57.6 dB with the new buffers on the first wiring, 58.4 dB with the trapezoidal deck alone), still over
  the 35 dB row and the 40 dB aim; tt 61.8 dB, ss_cold 59.4 dB.
- **The hr_mismatch edge run waited 6 ns for dividers that had settled by 3 ns.** lo_rst is released at 1 ns, lo0
  first rises at 2.8-2.9 ns, and the 16 edges of the cycle from 5.3-5.4 ns equal those of the cycle after it within
  0.001 ps (relative to its lo0 rise; 2 samples each at tt, ss_cold, ff_cold, `signoff sim signoff/lufhr8.toml
  hr_mismatch --corner C --samples 2 --seed 1`, schematic phase generator). Fix: SETTLE 6 -> 4 ns (run to 9.21 ns in
  place of 11.21 ns): hr3_db 47.6492 and 39.4825 dB, hr5_db 48.3373 and 42.6294 dB at tt before and after, the same
  to every printed digit. Tried and not kept: trapezoidal integration, reltol 1e-3 and a 10 ps cap on the same
  run halved its CPU but moved the edges by 0.2-0.4 ps and HR3 of sample 10002 by -0.27 dB, HR5 by -0.36 dB.
- **Ideal b sources hid the buffers' RF input impedance.** With the real buffer pairs and bias on the b nodes
  (tca bench, hr_mismatch, TCA self-bias loop) the 12:29 ratio error is 2.5% at tt, 2.2% ss_hot, 1.9% ss_cold,
  3.7% ff_cold (extracted array), over the 1.5% row: every buffer input has the same impedance at 403.5 MHz,
  while the 29-unit nodes drive from an output impedance 2.4 times lower, so they lose more of their current
  (node gm phase 9.4 deg on 12-unit nodes against 10.6 deg on 29-unit nodes at tt). Open (tca_ratio in
  signoff/pending); a lower b-node impedance at RF (larger Cb, retuned boost loop) is the fix to try.
- **Small-density tests passed for any value**: pytest.approx's default absolute tolerance (1e-12) is larger than
  a noise density (1.6e-14 V^2/Hz matched 1.6e-17). Fix: abs=0 in those tests.
- **The loop margin could be read from the wrong crossing or sign** (review finding B7): the margin is now taken
  from the phase at the lowest frequency, a loop with Re T <= 0 there prints 0, and the least margin over every
  unity crossing is kept.
- **hr_mismatch passed with the transconductors dead** (review finding T1). With the bias off (en at 0 V in its gm
  deck) the TCA drew 0.3 uA and the node gm summed 2.35 mS (28 mS alive), but the passive path Cin - R_f - Cout is
  scaled 12:29 like the units, so the nominal run at tt still read HR3 39.47 dB, HR5 40.77 dB and an I/Q phase error
  of 0.55 deg, each inside its row. Fix (design law 11): the gm deck, the tca bench and the array bench give the
  TCA its own supply source and guard its .op current and the sum of its node gm at 403.5 MHz, each within 25 % of
  a hand value from the unit's bias (meas/guards.py tca_check): I_TCA = (hdr_m + 1) I_ref with the bias core's hand
  current; sum |g| = the units' share of the measured I_TCA x the unit's gm/ID (38.4 /V at 27 C, as 1/T) x
  Cin / (Cin + Cgg) x Cout / (Cout + C_o) x 0.64, cin_w, cout_w and hdr_m read from tca's .subckt line. The hand
  value of those factors alone (current x gm/ID x the pin's share) read the bench's sum 0.58 of it at tt and
  0.32-0.69 over the corners:
  the switch and buffer share (0.62-0.82, the model bench's model_share), Cout against C_o and R_f's feedback take
  the rest, and the current of the hand value (19 % high at ss_hot) doubled the corner spread, so the measured
  current carries the gm guard (the current has its own). A tripped guard prints hr3_db = hr5_db = 0 (and model_hr3_db
  = 0, the array's hr3_db = 0, iq_phase_err_deg = 180) with the reason; tests/test_hr_mismatch.py runs the gm deck
  with the bias off and sees them. Guard ratios (measured over hand, current / gm), `signoff sim signoff/lufhr8.toml
  tca --corner C`, extracted array: tt 0.995 / 1.098, ss_hot 0.840 / 0.845, ss_cold 0.953 / 1.158, ff_cold 0.973 /
  0.918; on copies with cin_w 11.5 um, hdr_m 60, rf_l 555.9 um: 0.992 / 1.117, 0.835 / 0.902, 0.945 / 1.188, 0.970 /
  0.930, and with the differential boost amplifier's buffer pair as well 0.992 / 1.120, 0.835 / 0.904, 0.945 / 1.191,
  0.970 / 0.934. ss_cold stands nearest its limit (gm/ID there is 48.5 /V, 6.5 % over the 1/T figure).
- **Nothing measured the I/Q errors under mismatch** (review finding T2). With no mismatch the rotary core makes Q the
  I output delayed by a quarter LO period, so the mixer's iq_phase_err_deg reads under 0.005 deg at every corner and
  tells nothing. Fix: hr_mismatch takes the wanted tone's I (b0 - b4) and Q (b2 - b6) conversions of the sample's node
  gm and 16 edges through the model, each times its own pair's transimpedance at 4 MHz from the same sample's .ac
  (1 A of differential current into b0 - b4 and into b2 - b6), and prints the I/Q phase error, gain error and image
  rejection (model/hrm.py iq_errors); the row iq_phase_mismatch holds the phase error to 1 deg over the 20 samples.
  The transimpedance read with lo0 on put 0.04 deg of phase between I and Q at tt with no mismatch (the I pair's b
  nodes see 12-unit t nodes through the closed switches, the Q pair's 29-unit ones; the running core averages that
  out): it is read with every switch off, where the nominal run reads 0.0017 deg and 86.9 dB of image rejection.
- **The hr_mismatch and model edge runs took a PULSE clock of their own** (review finding T8), with trapezoid corners
  where the whole-IP decks drive tanh edges. Fix: the 1.598 GHz clock is one SPICE file, benches/clock.inc (first
  rising mid-swing at .param tclk0), which stimulus.inc, the phasegen bench and the edge run benches/lo_edges.sp
  include, and one Python constant, model/hrm.py F_CLK. Settling on the new clock (`signoff sim signoff/lufhr8.toml
  hr_mismatch --corner C --samples 2 --seed 1`, copies of the edge deck run to 11.21 ns): the cycle from the first lo0
  rise after 4 ns and the next one differ by 0.21 ps at most (tt, ss_cold, ff_cold, two samples each), where the
  PULSE clock gave 0.001 ps: without breakpoints the 5 ps cap no longer lands the same timepoints every cycle. The
  same deck at a 2 ps cap differs by 0.025 ps, and HR3 of the worst sample moves 47.226 / 47.384 dB (two cycles, 5 ps)
  against 47.308 / 47.304 dB (2 ps), HR5 46.11 / 46.24 against 46.16 / 46.16 dB: the 5 ps cap reads within 0.08 dB of
  the 2 ps run. Kept: 5 ps. The phasegen bench's release instants moved with the clock: its internal ck edge is
  now 2657.5 ps (2664.1 ps with the PULSE clock) and the synchroniser's capture flips at trel 3206.2 ps (3208.1 ps),
  found by bisection on single-release runs at tt; the releases sit +-2 ps about both (phasegen tt: 0 order errors,
  2.47 ps spacing, the flip releases' first lo0 at 4766.0 and 5391.7 ps).
- **The hr_mismatch and model decks were Python strings** (review finding T10). They are plain decks now:
  benches/hr_mismatch_gm.sp, benches/model_blocks.sp, model_gt.sp, model_tran.sp and the shared edge run
  benches/lo_edges.sp, run through meas/deck.py run_file with the .param lines a bench gives (vb, arf, tstop); the RF
  core held in LO phase 0 that the two benches share is one fixture, benches/rfcore.inc, with hrmcore's estimated
  wire loads and 200 fF on each output pin (the hr_mismatch gm deck had neither before). The model's switch
  on-resistance deck is still its own string. hr_mismatch before and after, three samples at tt (`--samples 3`):
  HR3 47.558 / 51.700 / 47.924 -> 47.226 / 51.448 / 47.951 dB, HR5 46.176 / 49.929 / 56.846 -> 46.109 / 50.151 /
  57.101 dB (the fixture's loads and the clock together).
- **The wanted tone's own 12 MHz product stood in the HR5 bin** (review finding T6, design law 12). Its third IF
  harmonic lands where the HR5 product is read: -63.0 dBc at 4 mV (the review's run). Runs of the mixer deck with the
  1206.5 and 2009.5 MHz sources at 0 (a copy of benches/mixer.sp run with `signoff sim` on a scratch configuration
  that includes signoff/lufhr8.toml; the I output's DFT bins over 110-360 ns, as mixer_post reads them), against the
  12 MHz bin of the full deck at the same level, the wanted's own bin taken out of it (extracted array):

  | level | corner | wanted's own 12 MHz, I / Q | HR5 product, I / Q | margin, I / Q | mixer HR5 |
  |---|---|---|---|---|---|
  | 1 mV | tt | -86.1 / -87.3 dBc | -64.0 / -63.7 dBc | 22.0 / 23.6 dB | 60.88 dB |
  | 1 mV | ss_hot | -97.7 / -102.1 | -67.2 / -67.2 | 30.5 / 34.8 | 64.32 |
  | 1 mV | ss_cold | -83.7 / -83.6 | -64.7 / -64.9 | 19.0 / 18.7 | 62.12 |
  | 1 mV | ff_cold | -91.1 / -90.5 | -58.6 / -58.4 | 32.5 / 32.1 | 55.46 |
  | 0.7 mV | tt | -89.1 / -95.9 | -63.8 / -63.7 | 25.3 / 32.2 | 60.58 |
  | 0.7 mV | ss_cold | -90.0 / -89.8 | -64.7 / -64.9 | 25.4 / 25.0 | 61.73 |
  | 0.7 mV | ff_cold | -89.4 / -94.2 | -58.6 / -58.4 (the 1 mV run's) | 30.8 / 35.7 | |

  From 4 to 1 mV the product fell 23.1 dB against the wanted tone at tt (2.9 dB a dB of level); 1 mV left ss_cold
  under 20 dB. Kept: 0.7 mV (benches/mixer.sp arf; the model bench takes the same level), 25 dB or more at tt and
  ss_cold. At ff_cold the 0.7 mV bins (8 MHz 0.28 / 0.71 uV, 12 MHz 0.25 / 0.15 uV) sit on the deck's numerical floor:
  they read higher than at 1 mV. The mixer at tt at 0.7 mV: gain 22.535 dB (22.534 at 4 mV in the CI run of 159c9ac),
  HR3 46.558 dB (46.566), HR5 60.578 dB (62.323, which the tone's own product lifted), power 4.7146 mW, settledness
  drift 0.31 / 0.61 uV; ss_cold gain 21.019 dB, HR3 49.916, HR5 61.726 dB. The settledness limit (20 uV, set at 4 mV)
  follows the level (meas/guards.py tone_settle_limit: 3.5 uV at 0.7 mV), since a tone's start-up tail and every
  product read beside it scale with it; an absolute 20 uV would be 5.7 times looser on the smaller signal.
- **`make sim` redrew and re-extracted the array on every call** (review finding T9): layout and extracted were phony
  targets. They are file targets now (build/gds/tca_array.gds from layout/tca_array.py, the extraction from it and
  the merge from the extraction); `make layout` alone still draws whatever is there, as the planted layout fault's
  build runs it on a patched copy. `make sim` takes CORNER=, says where its log grows, and ends with signoff's table
  of rows against limits and the cells simulated from their layout. At a corner other than tt signoff judges the
  power row too, which the specification holds at tt alone: `make sim CORNER=ff_cold` reads it missed and exits 1.

- **With the differential pair and the quieter transconductor the HR5 product fell to the deck's numerical floor.**
  At 0.7 mV for every tone (tt, both changes joined): HR5 77.70 dB with the deck's step control and 75.96 dB in a
  5 ps gear run (reltol 1e-4) of the same deck; the I output's 12 MHz bin 0.83 uV against 1.01 uV, where a run of
  the wanted tone alone (the other tones' sources at 0) reads 0.094 uV (I) and 0.285 uV (Q) in that bin: the
  wanted's own product and the transient's numerical floor together, 18.9 dB (I) and 7.7 dB (Q) under the HR5
  product, short of law 12's 20 dB. (At 4 mV the same design read HR5 61.0 dB at tt: the wanted's own product,
  not the HR5 product, filled the bin.) Fix: the 3fLO and 5fLO tones at 4 mV (benches/mixer.sp arf_h), the wanted
  at 0.7 mV (arf, which the model bench and the settledness limit take): each HR is referred to its own tone's
  pin amplitude, so the levels need not be equal. The I output's 12 MHz bin then reads 4.77 / 21.2 / 14.0 /
  18.1 uV at tt / ss_hot / ss_cold / ff_cold against the wanted-alone 0.094 / - / - / 0.165 uV (I) and 0.285 / - /
  - / 0.185 uV (Q) at tt and ff_cold: 34.1 and 40.8 dB under on I, 22.7 and 40.8 dB on Q. Mixer (`signoff sim
  signoff/lufhr8.toml mixer --corner C`, extracted array): gain 24.87 / 21.96 / 23.40 / 25.05 dB, HR3 47.32 /
  50.27 / 49.62 / 45.35 dB, HR5 77.61 / 61.80 / 67.10 / 65.65 dB, settledness drift at most 2.78 uV (tt, limit
  3.5 uV). The 4 mV tones' own intermodulation 2 x 1206.5 - 2009.5 MHz lands on the wanted frequency: at 40 dB or
  more below compression it moves the wanted tone by hundredths of a dB.

## Crossings (doc/crossings.md, `make crossings`, schematic)

Figures of `make crossings` on commit 0074518 (this round's buffers and array layout) unless named.

- **ff, 1.08 V, 85 C, rsil and cap_cmim wcs: the buffers' boost loop ran short** (first round's loop): input
  resistance 290 ohm (200 in the corners' row). Fix: the faster boost loop (above): 146 ohm, boost margin 68.3 deg.
  **Still open:** the buffer pair's -3 dB point, 22.8 MHz (31-53 MHz), set by R_L C_L at rsil wcs and 85 C, which the
  four corners' centring (31.6-52.4 MHz) cannot also cover (signoff/pending, crossing_ff_hot_wcs).
- **The same crossing: the start-up bench printed 4 us** with the bias working: 23.9 uA delivered against an
  18.0 uA hand value with no process or supply term. Fix: the hand value of meas/guards.py core_current (20.6 uA
  there; note under "Current buffers, CMFB and bias"); with the first round's buffers the bench then read 1.506 us.
  **New with this round's buffers:** the enable event prints 4 us again, because while en is low the pairs still
  draw 1.24 % of their running current at the end of the 1 us off time (limit 1 %): the 18 pF boost tail capacitor
  (s to vdd) discharges through the off devices, whose leakage is largest at ff and 85 C (0.5 % for itca). The
  supply ramp settles in 1.563 us, the re-enable in 0.569 us. Open (same pending row).
- ss, 1.08 V, -20 C, rsil and cap_cmim bcs: every block bench within the corners' rows, but the rows missed at the
  corners too (tca_ratio, sum(C_t), buffer noise); the whole mixer reads gain 18.98 dB, HR3 42.3 dB, HR5 51.6 dB,
  4.25 mW (schematic array). sf and fs at 1.08 V, -20 C: the same; the buffers' saturation margin is 50.06 mV at sf
  (row 50 mV); start-up 1.32 / 1.35 us.

- **The crossings' loops bench could not find the new boost cell** (`make crossings` on ff45169: `unknown subckt ...
  boost` at all four crossings): tools/crossings.toml's loops bench listed its cells without boost. Fix: boost in that
  list; the loops runs redone at the four crossings and the record written again (`tools/crossings.sh --report`):
  boost_dm 54.2-57.2 deg, boost_cm 65.5-74.5 deg, CMFB 68.2-76.8 deg. With the differential pair the ff, 1.08 V, 85 C,
  wcs crossing's start-up passes (1.49 us) and its input resistance (189 ohm) too; its noise (5.65 nV/rtHz) and pole
  (23.3 MHz) do not.

## Integration (hrmcore, lufhr8, benches)

- **The planted start-up fault first removed the device that the bench probes**, which would make the
  bench crash rather than fail. Fix: the fault wires the start-up device's drain to the wrong core line.
- **The phase generator cost most of every whole-IP transient** (308 of ~500 MOS; the tt mixer run took
  23 minutes). Fix: a lighter divider flop (half-dynamic slave, twin output inverters: 28 to 23 MOS) and a
  15-MOS retimer flop (dffr, regenerative master, one output): 243 MOS, with order, spacing, overlap and
  power held at the four corners (phasegen bench). The 200-MOS aim was missed: see the next note.
- **A NAND shaper with a one-inverter driver (195 MOS in all) failed the overlap window**: the overlap
  became the difference of two gate delays and scaled with the corner, 30-43 ps at ss_cold and 11-15 ps at
  ff_cold (single-release runs), with 7-13 ps spread from unequal loads on the squares. Fix: kept the
  8-MOS shaper, whose extra inverter times both edges of a transition from the same square edge.
- **Unmatched drive in the new divider flop**: a 1 um NAND PMOS against the 2 um PMOS of mc made s rise
  late, and overlaps timed by q falling were ~17 ps larger than those timed by q rising. Fix: 2 um.
- **Open: switch-gate edges of 51-55 ps at ss_cold and ss_hot** against 40 ps (lodrv unchanged).
- **Frozen-switch .noise at 1 MHz saw no RF noise.** The TCA nodes are AC-coupled (Cin, Cout), so with the
  switches frozen the source's and the transconductors' noise at 1 MHz never reaches the buffers: the first
  estimate read the baseband noise against a source share 60 dB too small. Fix: the noise bench reads the RF
  part at 403.5 MHz, as the differential current into b0 - b4 (virtual grounds), and multiplies it by the
  buffers' transimpedance at 1 MHz; the baseband part comes from .noise at 1 MHz on the whole core.
- **The ring takes the noise figure over its limit.** The gains from one buffer's input error to the
  outputs, measured with the LO running, are 5.3 (I), 2.0, 0.28 and 0.25 at tt: with 12.5 nV/rtHz at each
  buffer input the ring adds 5.4 dB, and the estimate reads 15.8 dB against 12 dB. Open: the buffer input
  noise (5 nV/rtHz budget) and sum(C_t) (0.65 pF budget) are the causes, both listed in pending.
- **The quiescent-current guard tripped at healthy corners.** Its hand value (1.8 mA) had left out the
  boost amplifiers' tails (8 x 60 uA), and a constant-gm bias's currents go as 1/R_B^2, +35% at rsil bcs:
  ss_hot and ff_cold printed failing figures with the IP working. Fix: the hand value is the sum of the
  design's currents, 2.14 mA, scaled by the corner's rsil sheet resistance squared; the start-up bench's
  25 uA hand value likewise. The 25% window is unchanged.
- **The loops bench failed on a warning.** ngspice's 'singular matrix' on the first Newton attempt,
  followed by a completed gmin stepping, stopped the CMFB and boost loop runs at ss_hot and ff_cold. Fix: the
  bench fails on errors, no convergence, a failed stepping and 'timestep too small', not on the recovered
  warning.
- **A whole-IP operating point could rest in the bias's zero state.** Fix: the bias cell carries a .nodeset
  of its core lines to the on-state, so every .op starts there (the start-up bench runs from zero with uic).
- **The tca bench's C_t run had floating nodes.** With every switch off, the AC-coupled t nodes had no DC
  path and ngspice fell back to a transient operating point at every corner. Fix: each t node is held at its
  working 0.3 V through 1 Gohm (a millionth of its reactance at 403.5 MHz): sum(C_t) 2.26 pF at tt as before.

### The differential pair and the quieter transconductor together; the ring step rebuilt (review findings T5, T7, U4)

The two changes were made apart (each on the other's first cut) and joined here. Runs: `signoff sim
signoff/lufhr8.toml BENCH --corner C`, the array as its extraction merged per node, every other block schematic.

- **The ring step's node was gone.** The noise bench stepped each buffer's local reference (vrefl), which the
  differential amplifier does not have; a step of vbref moves common mode only and reads ring gains of ~0 (U4),
  and a current into the gate lines (the stop-gap while the pair was designed) is an offset of ~2 I/gm_p whose size
  the bench does not know. Fix: the ring deck (benches/noise/ring.sp) builds the IP from its blocks, as
  lufhr8.spice, hrmcore.spice and cbpair.spice join them, so that a differential source of +-1 mV sits in series
  with pair 0's amplifier inputs, where that amplifier's input-referred noise sits; the gains are read per volt of
  that source (not per volt of b0 - b4, which follows only ~0.93 of it with the LO running: T7), times the b0 - b4
  noise of the frozen core (the pair's differential input noise); b0 - b4 must follow at least 0.9 of the step or
  every figure fails. The deck's wire loads come from one include (benches/core_wires.inc), held to hrmcore.spice by
  a test, as pair 0's R_L and C_L are held to cbpair.spice.
- **Noise with both changes** (tt / ss_hot / ss_cold / ff_cold): nf 9.85 / 11.29 / 10.46 / 8.26 dB (the pair alone
  11.59 / 13.18 / 12.28 / 10.07 on the stop-gap step, the transconductor alone 11.68 / 12.51 / 12.47 / 9.60), ring
  term 0.52 / 0.33 / 0.59 / 0.33 dB, follow 0.925 / 0.929 / 0.922 / -. At ss_hot F = 13.47: source 1.05, TCA units
  and R_f 6.35, switches 2.60, buffers 2.49, ring 0.98 (budget 6 / 2.5 / 2.5 / 2 for 11.5 dB): the TCA and switch
  groups stand a little over their budget, the total under it.
- **Whole IP with both changes** (mixer bench; tt and ss_hot with the tones at 4 mV, ss_cold and ff_cold at
  0.7 mV): gain 24.87 / 21.96 / 23.40 / 25.05 dB, HR3 47.4 / 50.2 / 49.6 / 45.4 dB, HR5 61.0 / 59.0 / 66.8 /
  66.5 dB, power 4.738 mW at tt (aim 4.8, row 5). A mixer run now takes ~5 CPU-minutes at tt (4.9 min with the
  machine shared), against ~10 before: fewer timepoints with the differential pair's settled IF path.
- **The quiescent-current hand value left out the new currents.** It was 2.63 mA (50 header copies, eight 120 uA
  boost tails); the run read 2.86 mA at tt (within 25 %). Fix: the TCA's part takes hdr_m from netlist/tca.spice
  ((hdr_m + 1) x 25 uA), the rest the four amplifiers' 35 units of 5 uA: 2.61 mA at tt.
- **The fault rf_node0_for_29 with both changes** (tca bench on a patched copy, tt / ss_hot / ss_cold / ff_cold):
  model HR3 45.40 / 42.28 / 42.92 / 48.12 dB: the row fails at ss_hot and ss_cold, so the faults check holds. The slip weighs less than with the first transconductor (41.5-44.2 dB at every corner),
  where R_f loaded its node more (section Transconductors).

## Sequencer (lufhr8_seq: rtl/, benches seq_sim and seq_flow, its events in the startup and phasegen benches)

The sequencer runs on a 16 MHz crystal reference: wake through two flops, en, a wait of 40 cycles (2.5 us:
0.5 us over the 2 us start-up row, 1 us over its worst measured event), lo_rst released, ready two cycles
later; wake low takes ready low and lo_rst high together and en low a cycle later. Figures of this round:
`signoff sim signoff/lufhr8.toml seq_sim` 0 failures and 0 unknown outputs in 14,644 compared cycles (ready
reached 85 times, 84 waits cut short, 20 cuts between release and ready, 16 resets with en high, 35 short
pulses; under 1 s of CPU); `seq_flow` (ORFS ihp-sg13g2, 112 cells, 70 um core): 0 routing DRC markers, 0
antenna nets, 0 unrouted nets, 0 slew or capacitance violators, worst setup slack 48.90 ns (slow), worst
hold slack 0.134 ns (fast; 0.389 ns slow), 3.0 CPU-minutes for the flow and both reports. The startup
bench's sequencer event (schematic, this round): settle 1.22 / 1.18 / 1.36 / 1.10 us from the ramp's start
and lo_rst 2.645 us after it, a margin of 1.43 / 1.46 / 1.28 / 1.55 us at tt / ss_hot / ss_cold / ff_cold;
the row's three events as before (1.314 / 1.49 / 1.485 / 1.134 us). The phasegen bench's sequencer release
(about 2.9 ns) gave 0 order errors and the same spacing as the other four at every corner (2.43 / 3.86 /
3.88 / 1.46 ps).

- **The bench's reset test first counted nothing.** rst_n started at 0, so its fall at 3 ns was no event
  and the bench judged no output until the first directed reset; an RTL flop without reset passed. Fix:
  rst_n starts unknown; the same RTL mutant now shows unknown outputs from 4 ns.
- **Icarus 13's $isunknown flagged known outputs** (en 0, lo_rst 1, ready 0 counted unknown on every cycle).
  Fix: the bench tests the reduction XOR of the outputs for x.
- **The first floorplan failed PDN-0185**: a 45 um core is too narrow for the platform's TopMetal straps
  (they need more than 53.6 um), and synthesis gave 1,580 um2 (77 % of it). Fix: a 70 um core.
- **The flow buried the synchroniser in hold buffers**: with one clock uncertainty of 0.25 ns for setup
  and hold, the fast corner's short flop-to-flop paths took 31 delay cells (141 cells in all). The tree's
  skew is propagated, so the hold margin need not hold jitter: 0.25 ns for setup, 0.05 ns for hold; 2 delay
  cells, 112 cells, hold slack 0.134 ns at fast.
- **XSPICE devices slowed the start-up deck.** With any 'A' device ngspice cuts trtol from 7 to 1: events
  1-3 took 3,297 timepoints for 11 us in place of 2,684. Fix: `set xtrtol=7` (2,692 timepoints). A
  16 MHz PULSE reference through an adc_bridge then cost ~700 timepoints a microsecond in the new event
  against 200 (every edge a breakpoint): the run took 2.1x. Fix: the reference runs inside Icarus
  (benches/seq_cosim.sv, gated by a ref_on input): the deck costs 29.4 s against 27.6 s at tt before the
  event (user time, one run each on a loaded machine).
- **d_cosim's Icarus runs once in an ngspice process.** After `alterparam` and `reset` the second
  instantiation printed 'mismatched XSPICE/co-simulator input counts: 3/0' (a warning only) and the
  transient hung. Fix: the phasegen deck holds the sequencer only under `.if (seqrel == 1)` and runs it
  last; the other four releases have the same netlist as before.
- **d_cosim holds every output at ZERO until Icarus's first output arrives** (its delay, 0.5-1 ns), so a
  lo_rst taken straight from it would start low and the phasegen's operating point would be out of reset.
  Fix: the wrapper gives lo_rst inverted (ZERO is then the reset state of all three outputs) and a kit
  inverter, sg13g2_inv_1, makes lo_rst. A port-count mismatch or a failed load is only a message in
  ngspice, so both benches judge the sequencer by its effect: the startup post fails unless en rises once
  and lo_rst falls once, after the bias settles; the phasegen post needs lo_rst to fall once.
- **The phasegen bench's releases ran longer than order and spacing need** (11.5 ns: two LO cycles after
  the first lo0). The first and second cycles after a release agree within 0.05 ps in spacing and overlap,
  so each run now ends at 8.6 ns with 9 rises (one cycle and one edge; the ninth came at 7.9 ns at tt and
  8.04 ns at the ss corners) and the power over one cycle. Pair at tt, schematic (4 runs of 11.5 ns
  before, 5 runs of 8.6 ns with the sequencer's after): order errors 0 / 0, spacing 2.43 / 2.43 ps,
  overlap 16.63-17.04 / 16.65-17.04 ps, slowest edge 39.51 / 39.51 ps, p_lo 1.292 / 1.291 mW; 10,520 /
  9,880 timepoints; 154 / 160 s of user time (the second run on a machine loaded 5 against 3.6). The four
  corners took 634.9 s of user time in all (10.6 CPU-minutes, two runs at once), against 14.2 minutes in
  the README's tally of CI (a span sum, an upper bound); the 8 CPU-minute budget is still missed.

## Model (model/gain.py, model/nf.py, benches/model.py, benches/tca_post.py)

Figures from `signoff sim signoff/lufhr8.toml model --corner C` (the drawn array as its extraction, every other block
schematic) unless a note names another run. The model's conversion gain: each node a Norton source g_t (into a short at
t) with output admittance Y_t; the share of its current that reaches its buffer a = 1 / (1 + Y_t (R_on + Z_b));
commutated with the 16 LO edges of the phase generator's block run; G = |c_1| / 2 x R_L x |H(4 MHz)|.

- **The share equation missed the simulated share by 6.2 %.** The first cut took Y_t from 1 A injected into all eight
  t nodes alike with the RF source's 50 ohm on the pins. The node gm is referred to the voltage at its own pin, so Y_t
  must be taken with the pins held; and driving both sides alike put their currents on the shared rail vt, where the
  signal's two sides cancel. Fix: the pins held (the source resistors altered to 1 mohm) and the rfn nodes driven in
  antiphase. Worst node |a / (g_b / g_t) - 1| 6.2 % -> 4.0 % (pins held) -> 1.6 % (both); model gain at tt 22.463 ->
  22.685 -> 22.385 dB, against 22.468 dB from the transistors (the tt run's block deck rerun by hand).
- **Found, not mended: the switches' on-resistance takes 1.7 to 4.2 dB of the conversion gain.** The share is 0.80-0.82
  at tt, 0.77-0.78 at ss_cold, 0.62-0.63 at ss_hot and 0.80-0.82 at ff_cold (model_share12, model_share29). R_on of a
  12-unit node's switch is 507 ohm at tt and 1,362 ohm at ss_hot (gate at 1.08 V, b nodes at 0.34 V), against the
  node's output impedance at 403.5 MHz, |1 / Y_t| ~ 1.9 kohm at tt (12 units; Y_t = 0.39 + j0.34 mS, as much
  conductance as susceptance: the self-bias loop through R_f and the units' output conductance). The switch core's
  comment put R_on at ~1/20 of that impedance (now set to these figures); it is ~1/4 at tt and ~2/3 at ss_hot, where
  the gain is 19.2 dB against the 18 dB row. A wider switch moves eq. 9's direct noise and the LO drivers' load; not
  tried.
- **The transient's window: where the single tone's guard passes.** The IF starts from zero at the LO's release
  (2 ns), so the I output starts ~36 mV from its steady state (tt) and settles in a fast part (-36 mV at 5 ns, -3.1 mV
  at 20 ns) and a slower one (+0.9 mV at 30 ns, +0.16 mV at 50 ns), residuals from the steady state fitted over
  60-189.8 ns. Windows of 40 LO cycles (100.1 ns) read from one 190 ns run at tt (15 ps cap), DC with 4 and 8 MHz
  fitted: guard drift (I, Q) 24.0 / 35.6 uV from 60 ns (trips), 4.4 / 19.7 uV from 66 ns, 2.0 / 8.5 uV from 70 ns;
  gain 22.500, 22.470, 22.468 dB, and 22.480 dB from 80 ns, 22.495 dB from 88 ns; the whole 60-189.8 ns (4, 8, 12 MHz)
  22.531 dB. Kept then: 70-170.1 ns (since replaced: the 8 MHz term was a phantom, see the window note below). Not used:
  the 4 MHz tone alone trips the guard from every start up to 88 ns (28-50 uV; the cause first given here, an 8 MHz
  product at ~-55 dBc, was wrong: it is the tone's own 12 MHz product); with 4, 8 and 12 MHz the
  guard passes from 50 ns (14.0 / 13.0 uV) where the gain reads 23.20 dB, 0.7 dB off (three tones on 0.4 of a period
  take up the tail). On a 100 ns window the guard sees only part of a tail: a 0.33 mV tail (17 ns) at the window's
  start reads 19 uV and moves the gain by 0.07 dB (synthetic case in tests/test_model_bench.py).
- **A tone phase that starts I at its zero crossing did not shorten the window.** The tone at rfp shifted by 62 deg
  (190 ns run at tt): the slow part grew (+4.8 mV at 10 ns, +1.9 mV at 30 ns) and the guard passes only from ~76 ns.
  Not kept. Its windows from 72 ns read 22.53 dB against 22.47 dB at phase 0: a 100 ns window's reading moves by
  ~0.06 dB with the tone's phase.
- **Step control, before/after pairs** (window 70-170.1 ns; trapezoidal, reltol 1e-3; 15 ps cap, the mixer deck's,
  against 25 ps): tran_gain_db tt 22.4676 -> 22.4848, ss_hot 19.2138 -> 19.1861, ss_cold 20.9064 -> 20.8875, ff_cold
  22.7746 -> 22.7886 dB (within 0.03 dB); gain_error_db 0.083 -> 0.100, 0.037 -> 0.065, 0.018 -> 0.0005, 0.170 ->
  0.184 dB; accepted timepoints tt 14,707 -> 11,209 (904 rejected), ff_cold 15,239 -> 11,950 (2,538 rejected). CPU of
  the whole bench at a corner (user + system of `signoff sim`, one thread, the machine shared with other runs):
  tt 465 -> 344 s, ss_hot 420 -> 298 s, ss_cold 423 -> 293 s, ff_cold 459 -> 390 s: the four corners 29.4 -> 22.1
  CPU-minutes, of which the block runs take ~48 s a corner (the phase generator's edge run ~27 s). An earlier tt pair
  on a less loaded machine: the transient 376 -> 322 s. Kept: 25 ps, which leaves the four corners under 30
  CPU-minutes with room for the machine's load; the 20-minute aim is missed by ~2 minutes.
- **The fault's row.** Node 0's R_f drawn at the 29-unit width (tests/faults/rf_node0_for_29.patch) moves node 0's gm
  at 403.5 MHz by -12 % and +14 deg (tca bench, tt: 1.83 mS at 24.4 deg against 2.08 mS at 10.6 deg); tca_ratio reads
  27 %, but that row fails already. The model's HR3 from the tca bench's node gm (ideal edges, each harmonic at its own
  tone) is 50.6 / 56.9 / 54.3 / 48.1 dB at tt / ss_hot / ss_cold / ff_cold and 44.1 / 41.5 / 41.6 / 44.2 dB with the
  fault (the patch applied to a copy, `signoff sim ... tca --corner C` there). A row at 40 dB (the 35 dB row less an
  edges' share of up to 6.5 ps of skew, adding in phase) would not catch the slip; the row (model_hr3) holds the
  architecture's budget for the systematic HR3, 45 dB at every corner, which the transconductors' share alone must
  meet. Screened on copies and not taken: node 0's Cout or Cin at m = 29 (38.5 and 37.3 dB at tt), larger but not the
  slip that review finding P5 names (doc/review.md).
- **The noise factor from its terms (model/nf.py) against the noise bench's own combination**: a run of the noise
  bench's decks at tt (extracted array) combined both ways reads nf 13.4508 dB, with the same parts (source 4.76 %,
  TCA units 27.7 %, R_f 3.44 %, buffers' sources and loads 8.90 %, ring 43.9 %, switch terms 1.84 % direct and
  7.51 % indirect); its contributor groups add up to the frozen runs' added noise (ratio 1.000).
- **The smooth clock tripped the model's guard on a 25 ps cap.** With the stimulus's tanh clock (no breakpoints;
  section Benches) the clean-clone CI run of e98af64 printed failing figures for model_gain at ss_hot, ss_cold and
  ff_cold: the single tone's settledness drift over 70-170 ns read 27.9 uV (ss_hot, Q), 23.8 uV (ss_cold, I) and
  35.5 uV (ff_cold, I) against 20 uV; tt passed (1.2 / 6.4 uV, gain_error 0.049 dB). Without the clock's breakpoints
  the 25 ps cap is what the LO edges get, and the outputs carry that numerical ripple. Cap 20 ps: ff_cold still trips
  (8.3 / 24.4 uV), the other corners pass. Fix: the mixer deck's 15 ps cap: drift at most 14.2 uV (ss_hot), gain_error
  0.077 / 0.029 / 0.023 / 0.173 dB at tt / ss_hot / ss_cold / ff_cold (`signoff sim` at each corner, eight runs on
  eight cores: the transient 316-371 CPU-s).
- **The transient's guard held only because the fit took a tone that is not there** (review finding T4). The window of
  70-170.1 ns was fitted with DC, 4 and 8 MHz; the single tone puts no 8 MHz product out (its 8 MHz bin reads -100 dBc
  in a 250 ns DFT of the mixer deck with the other tones at 0, tt), and without that term the guard read 108.6 / 39.9
  uV (I / Q) at tt and 96.3 / 86.9 uV at ss_cold against 20 uV: the phantom term took up both the start-up tail and
  the tone's one real product, its third IF harmonic at 12 MHz (-62.5 dBc at tt, -59 dBc at ss_cold at 4 mV; a fit
  over 80-300 ns of a 300 ns run at each corner, `benches/model.py`'s decks on `signoff sim`-assembled headers), and
  moved the gain by 0.07 dB (22.462 dB from 70 ns against 22.535 dB settled). Windows of 100.1 ns on the same 300 ns
  runs at 4 mV with DC, 4 and 12 MHz fitted: the guard passes from 80 ns (tt 11.6 / 1.2 uV, ss_cold 9.8 / 3.2 uV) and
  the gain holds at 22.535 dB (tt) and 21.019 dB (ss_cold) within 0.003 dB from 90 to 190 ns. At the mixer bench's
  level of 0.7 mV (section Benches) the 12 MHz product is 0.3 uV, under a tenth of the guard's 3.5 uV, and is not
  fitted: the model fits only the tone the deck drives, DC and 4 MHz at the output and 403.5 MHz alone at the pins
  (the LO's kick-back there is under 0.15 uV, -90 dBc). Windows from the bench's runs at 0.7 mV (`signoff sim
  signoff/lufhr8.toml model --corner C`), guard drift I / Q from 80 ns: tt 2.4 / 2.0, ss_hot 0.5 / 2.6, ss_cold 3.2 /
  1.4, ff_cold 0.2 / 0.0 uV; from 90 ns 1.0 / 1.3, 0.6 / 0.5, 0.8 / 2.4, 0.3 / 0.5 uV. Kept: 90-190.1 ns, 20 ns
  longer than before (the transient 149 / 165 / 162 / 215 CPU-s at tt / ss_hot / ss_cold / ff_cold, KLU as in the
  mixer deck, the machine lightly loaded). The figures: tran_gain_db 22.5358 / 19.2752 / 21.0197 / 22.7925 dB,
  model_gain_db 22.3852 / 19.2503 / 20.8875 / 22.6050 dB, gain_error_db 0.151 / 0.025 / 0.132 / 0.188 dB (0.077 /
  0.029 / 0.023 / 0.173 dB with the phantom term in the CI run of 159c9ac). The earlier note above, which took the
  4 MHz tone's drift for an 8 MHz product, is corrected there.
