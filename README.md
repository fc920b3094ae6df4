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
`tests/`. `make tables` makes the gm/ID tables that the sizes cite (`tools/gmid_tables.py`, `docs/gmid.png`).

## Results

All figures are from the schematic netlists (no block is drawn yet), simulated in ngspice with the kit's
models. Typical corner: 1.2 V, 27 C. Each names its bench; `signoff sim signoff/lufhr8.toml BENCH --corner tt`
reproduces it. Rows the specification binds at every corner are in signoff/pending where any corner misses.

| figure | limit | tt | bench (run) |
|---|---|---|---|
| conversion gain, RF pins to I (Q) | >= 18 dB | 21.8 (21.7) dB | mixer, three-tone transient |
| HR3, tone at 3fLO + 8 MHz | >= 35 dB | 45.7 dB | mixer |
| HR5, tone at 5fLO + 12 MHz | >= 35 dB | 47.9 dB | mixer |
| I/Q phase error | < 1 deg (stretch) | 0.17 deg | mixer |
| supply power, LO running | <= 5 mW | 3.92 mW | mixer |
| HR3, worst of 20 mismatch samples | >= 32 dB (40 stretch) | 40.6 dB | hr_mismatch, run at the previous phase generator |
| output offset, worst of 20 samples | <= 12 mV | 17.4 mV (missed) | offset, run at the previous phase generator |
| DSB NF at 1 MHz (estimate) | <= 12 dB | 15.9 dB (missed) | noise: frozen switches 10.4 dB + ring 5.5 dB |
| bias start-up | <= 2 us | 1.47 us | startup |
| least loop phase margin | >= 45 deg | 53.1 deg (gm boost) | loops |

The tt mixer run (`signoff sim signoff/lufhr8.toml mixer --corner tt`, 433 MOS, 280 ns): 67,349 timepoints
(241 per ns), 245,962 Newton iterations (3.65 per timepoint), 1,247 s (20.8 minutes) of analysis on one
thread: 11.8 us per MOS per iteration.

## Documents

- `docs/design-notes.md`: every design failure met, with its cause and fix.
- `docs/review.md`: the review findings R1-R10 and the bench, test or run that shows each handled.
- `doc/design_review.rst`: the cases of the second plan review and what the simulations showed.
- `signoff/lufhr8.toml`: benches, cells, the project's own rows and the planted faults; it includes
  `signoff/lufhr8.limits.toml`, the locked specification (corners and every row), kept as an exact copy.
