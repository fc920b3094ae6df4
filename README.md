# lufhr8

lufhr8 is the I/Q down-conversion mixer of a MedRadio (402-405 MHz) receiver on IHP SG13G2: an 8-phase
current-commutating passive harmonic-rejection mixer. Eight transconductor nodes, weighted 12:29:29:12 (twice,
one set from each RF pin) as sin(pi/8) : sin(3 pi/8), feed a rotary switch core of 64 NMOS switches driven by
eight LO phases, so that the effective LO holds only the harmonics 8k +- 1: no 3rd and no 5th. Eight
common-gate current buffers take the commutated currents into four differential outputs: I, 45 deg, Q and
135 deg. fLO is 399.5 MHz, from a 1.598 GHz differential clock; supply 1.2 V (1.08 to 1.32 V), -20 to 85 C.

    make sim     # the whole mixer at typical, on transistors: gain, HR3, HR5 from one three-tone transient
    make test    # the unit tests of the measurement code and the model, then the whole sign-off

`make sim` and `make test` install the Python packages they use (pinned, from PyPI) and need the tools of the
machine: ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command,
which runs the benches over corners and mismatch and holds every figure to the specification. Only a run whose
last line reads **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints. `.ci/run` is what CI runs: it installs what is missing and
calls `make test`.

## Block diagram

```
 rfp --+--[Cin]--TCA node 0..3 (12,29,29,12 units)--[Cout]-- t0..t3 --+
 rfn --+--[Cin]--TCA node 4..7 (12,29,29,12 units)--[Cout]-- t4..t7 --+-- swcore: S(i,j) joins t_i to b_j
        TCA rail vt: PMOS header mirrored x50 from the bias (itca)    |   in LO phase (i + j) mod 8
                                                                       b0..b7 (current-buffer inputs, ~0.3 V, Cb 7.8 pF)
 clkp/clkn -> clkbuf -> retimer (2 ck flops, ckb hop) -> divider A (ck), divider B (ckb)
           -> 8 shapers p_k = S_k . /S_k+1 (on-overlap ~18 ps) -> 8 lodrv -> lo0..lo7
 cbpair j = cbuf(b_j) + cbuf(b_j+4), 2 R_L (5.1 kohm a side) with centre tap, C_L (pole ~40 MHz), cmfb
        -> I = b0-b4 (ip, in), 45 = b1-b5, Q = b2-b6 (qp, qn), 135 = b3-b7
 bias: constant-gm beta multiplier (rsil R_B) with start-up and enable: itca, buffer and CMFB bias lines,
       vbref (b node level), vcmref (output common mode)
```

One block a file in `netlist/` (hand-written SPICE, the reason for each size beside the device):
`tca_unit`, `tca_array`, `tca`, `swcore`, `cbuf`, `cmfb`, `cbpair`, `bias`, `clkbuf`, `dff`, `divider`,
`retimer`, `shaper`, `lodrv`, `phasegen`, `hrmcore` (the analog core: everything but the phase generator) and
`lufhr8` (the top). Benches are plain ngspice decks in `benches/` (with a Python post script where the figure
needs one), or command benches where several runs make one figure (`loops`, `noise`, `hr_mismatch`). The
measurement code is in `meas/`, the model of harmonic rejection and noise folding in `model/`, their tests in
`tests/`. `make tables` makes the gm/ID tables that the sizes cite (`tools/gmid_tables.py`, `doc/gmid.png`).

## Results

All figures are from the schematic netlists (no block is drawn yet), simulated in ngspice with the kit's models,
from the clean-clone CI run (`.ci/run`, which calls `make test`: `signoff run signoff/lufhr8.toml`) of commit 809df6c.
tt is 1.2 V 27 C; ss_hot ss 1.08 V 85 C; ss_cold ss 1.08 V -20 C; ff_cold ff 1.32 V -20 C (rsil and cap_cmim
corners as in signoff/lufhr8.limits.toml). Mismatch rows: 20 fixed-seed samples at tt. A row missed at any corner
stands in signoff/pending with its figures; `signoff sim signoff/lufhr8.toml BENCH --corner C` reruns one.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain RF pins to I, Q (mixer) | >= 18 dB | 21.8, 21.7 | 18.4, 18.4 | missed: buffers collapse | 22.0, 21.9 |
| HR3, 3fLO + 8 MHz (mixer) | >= 35 dB | 45.7 | 43.5 | missed | 41.5 |
| HR5, 5fLO + 12 MHz (mixer) | >= 35 dB | 47.9 | 55.7 | missed | 59.1 |
| I/Q phase error (mixer) | < 1 deg, stretch | 0.17 | 0.10 | missed | 0.01 |
| supply power, LO running (mixer) | <= 5 mW at tt | 3.92 | 3.55 | - | 5.62 |
| HR3 worst of 20 samples (hr_mismatch) | >= 32 dB (40 stretch) | 40.8 | | | |
| offset worst of 20 samples, of 4 pairs (offset) | <= 12 mV | 10.8 | | | |
| DSB NF at 1 MHz, estimate (noise) | <= 12 dB | 15.8 | 15.8 | not measured | 14.6 |
| ring share of that NF (noise) | <= 1 dB | 5.4 | 4.3 | not measured | 4.7 |
| bias start-up, worst of 3 events (startup) | <= 2 us | 1.47 | 1.75 | 2.98 | 1.16 |
| least loop phase margin (loops) | >= 45 deg | 53.1 | 53.8 | 0: CMFB dead | 48.9 |
| 12:29 node gm ratio error (tca) | <= 1.5 % | 1.08 | 1.23 | 1.09 | 1.13 |
| sum(C_t) at the TCA nodes (tca) | <= 0.65 pF | 2.26 | 2.10 | 2.30 | 2.44 |
| buffer input resistance at 4 MHz (cbuf) | <= 200 ohm | 207 | 255 | 2397 | 109 |
| buffer input noise at 1 MHz (cbuf) | <= 5 nV/rtHz | 12.5 | 14.0 | 10.6 | 10.2 |
| LO order errors, 8 release points (phasegen) | 0 | 0 | 0 | 0 | 0 |
| LO spacing error (phasegen) | <= 31.3 ps | 2.4 | 3.9 | 3.9 | 1.5 |
| LO overlap at 0.8 V, min-max (phasegen) | 10-30 ps | 16.6-17.0 | 15.8-16.4 | 16.0-16.5 | 13.9-14.2 |

At ss_cold the buffers' common-mode loop collapses (vcmref falls with rsil wcs and starves the NMOS-input
CMFB; doc/design-notes.md): the mixer's guards then print failing figures. Closing the corners and mismatch is
the next step of the plan, with the buffer input noise and sum(C_t) that set the noise figure.

The node gm spread over the 20 hr_mismatch samples is 1.11% on the 12-unit nodes and 0.76% on the 29-unit
nodes, a ratio of 1.45 against sqrt(29/12) = 1.55: the kit's mismatch reaches each node through its m = n_i
(a single unit's spread would be about 3.8%).

Simulation cost (R10): the tt mixer run (433 MOS over 280 ns) took 67,349 timepoints (241 per ns), 245,962
Newton iterations (3.65 per timepoint) and 1,247 s of analysis on one thread, 11.8 us per MOS per iteration
(`signoff sim signoff/lufhr8.toml mixer --corner tt`, schematic). The slowest corner, ff_cold, took 1,428 s.
One whole `.ci/run` on a clean clone with 8 cores took 43.7 minutes of wall time and 310 CPU-minutes (commit 809df6c)
and 42.7 minutes and 300 CPU-minutes (commit e6d49dc, the same figures), over the aim of 40 minutes and at the
budget of 300 CPU-minutes; the largest parts are the 20 whole-IP offset runs and the four mixer runs (ff_cold 24 minutes).

## Documents

- `doc/design-notes.md`: every design failure met, with its cause and fix.
- `doc/review.md`: the review findings R1-R10 and the bench, test or run that shows each handled.
- `doc/design_review.rst`: the cases of the second plan review and what the simulations showed.
- `signoff/lufhr8.toml`: benches, cells, the project's own rows and the planted faults; it includes
  `signoff/lufhr8.limits.toml`, the locked specification (corners and every row), kept as an exact copy.
