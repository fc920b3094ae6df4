"""noise bench (command): DSB noise figure at 1 MHz IF, an estimate (ngspice has no periodic noise analysis,
and its devices are silent in a transient).

Runs at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):
  1. rf<k>.sp, k = 0..7: the TCA (with the bias that feeds its header) into the switch core held in phase k
     (lo_k high: node k feeds b0, node k + 4 feeds b4), each b node held at 0.3 V through a noiseless 1 ohm
     (the buffers' virtual ground, as the white-noise paper assumes). The RF noise reaches the output only by
     commutation: the coupling capacitors block it at the IF, so it is read at 403.5 MHz: .noise of the
     differential current i(b0) - i(b4) (everything noisy), and .ac of its transfer H from the balanced
     source, whose own share is then 2 x 4kT x 50 ohm x |H|^2 (one resistor a side; no mismatch).
  2. bb<k>.sp: the analog core (hrmcore) with the LO lines held in phase k: .noise of the I output at 1 MHz
     (the baseband noise: buffers, loads, CMFB, bias), the differential noise at b0 - b4 (half of it is one
     buffer's input noise S_v,CB), and the transimpedance Z_T from b0 - b4 to the I output (.ac).
  3. ring.sp: the whole IP with the LO running (the switch ring that frozen switches can't show). At 60 ns a
     small current steps the local reference of buffer 0 up and of buffer 4 down (their vrefl nodes); the
     DC of the four output pairs, averaged over 8 LO cycles before (40-60 ns) and after (100-120 ns), over
     the step of v(b0) - v(b4), gives the gains from one buffer's input error to the four outputs.
Then meas/nf.py, per phase total = |Z_T|^2 S_i,total + S_bb and source = |Z_T|^2 S_i,source:
F = K (mean total + S_ring) / mean source, with K = pi^2/(N^2 sin^2(pi/N)) the folding factor (white RF noise
at every LO harmonic) and S_ring = 2 sum(gain^2) S_v,CB. The switch-commutation terms of the white-noise paper (eq. 9 and 14) are not in
this estimate yet; the bench says so.
Prints nf_db and its parts.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, nf  # noqa: E402

F_IF = 1e6
F_RF = 403.5e6
F_LO = 1.598e9 / 4
PARENTS = ["tca", "cbpair", "divider", "retimer", "phasegen", "hrmcore", "lufhr8"]
K_B = 1.380649e-23
STEP_UA = 4.0   # reference step current: 4 uA x 250 ohm local filter resistor ~ 1 mV at each buffer

# the next stage's input on each output pin: 200 fF (estimate, as in the mixer and offset benches)
LOADS = "".join(f"Cl_{pin} {pin} 0 200f\n" for pin in ("ip", "in", "qp", "qn", "o45p", "o45n", "o135p", "o135n"))

RF = """
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vrfp sp 0 dc 0 ac 0.5
Rs_p sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rs_n sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
{lo}
{grounds}
.control
set wr_singlescale
ac lin 1 {f} {f}
let hmag = mag(v(b0)-v(b4))
wrdata h.txt hmag
noise v(b0,b4) vrfp lin 1 {f} {f}
setplot noise1
wrdata out.txt onoise_spectrum
.endc
"""

BB = """
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Rs_p rfp 0 50
Rs_n rfn 0 50
Xcore rfp rfn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 en ip in qp qn o45p o45n o135p o135n vdd 0 hrmcore
{lo}
Iz_p 0 xcore.b0 dc 0 ac 0.5
Iz_n 0 xcore.b4 dc 0 ac -0.5
{loads}.control
set wr_singlescale
ac lin 1 {f} {f}
let zmag = mag(v(ip)-v(in))
wrdata z.txt zmag
noise v(ip,in) iz_p lin 1 {f} {f}
setplot noise1
wrdata out.txt onoise_spectrum
noise v(xcore.b0,xcore.b4) iz_p lin 1 {f} {f}
setplot noise2
wrdata cb.txt onoise_spectrum
.endc
"""

# the whole-IP stimulus (supply, enable, lo_rst release, clock, output loads) of the mixer and offset decks
RING = f'.include "{ROOT / "benches" / "stimulus.inc"}"\n' + """
Rs_p rfp 0 50
Rs_n rfn 0 50
Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8
* step of buffer 0's and buffer 4's local references, in opposite senses (bench currents)
Istep0 0 xdut.xcore.xp0.x1.vrefl PWL(0 0 60n 0 60.1n {step}u)
Istep4 0 xdut.xcore.xp0.x2.vrefl PWL(0 0 60n 0 60.1n -{step}u)
.save v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n) v(xdut.xcore.b0) v(xdut.xcore.b4)
.control
set wr_singlescale
set wr_vecnames
tran 5p 120.1n 0 5p
linearize
wrdata ring.txt v(ip)-v(in) v(o45p)-v(o45n) v(qp)-v(qn) v(o135p)-v(o135n) v(xdut.xcore.b0)-v(xdut.xcore.b4)
.endc
"""


def scalar(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected one frequency and one value, got {data.shape}")
    return float(data[0, 1])


def frozen(folder, k, kelvin):
    """(total, source) output noise density at the I output in phase k, and S_v,CB."""
    lo = "\n".join(f"Vlo{j} lo{j} 0 {'{vdd}' if j == k else 0}" for j in range(8))
    grounds = "\n".join(f"Rg{j} b{j} g{j} 1 noisy=0\nVg{j} g{j} 0 0.3" for j in range(8))
    deck.run(folder, f"rf{k}", RF.format(lo=lo, grounds=grounds, f=F_RF), PARENTS)
    h_rf = scalar(folder / "h.txt")                # ohm: 1 ohm sense, so V per A of i(b0) - i(b4)
    s_rf = scalar(folder / "out.txt") ** 2         # (V/ohm)^2/Hz: current noise density of i(b0) - i(b4)
    deck.run(folder, f"bb{k}", BB.format(lo=lo, f=F_IF, loads=LOADS), PARENTS)
    z_t = scalar(folder / "z.txt")
    s_bb = scalar(folder / "out.txt") ** 2
    s_cb = scalar(folder / "cb.txt") ** 2 / 2       # one buffer's share of the b0 - b4 noise
    source = z_t ** 2 * 2 * 4 * K_B * kelvin * 50 * h_rf ** 2
    return z_t ** 2 * s_rf + s_bb, source, s_cb, s_bb


def ring_gains(folder):
    data = np.loadtxt(folder / "ring.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError("ring.txt needs time and five columns")
    t = data[:, 0]
    cycles = 8 / F_LO

    def mean(lo, column):
        keep = (t >= lo) & (t <= lo + cycles)
        if keep.sum() < 16:
            raise ValueError("the ring record does not cover its averaging windows")
        return float(np.trapezoid(data[keep, column], t[keep]) / (t[keep][-1] - t[keep][0]))

    before, after = 60e-9 - cycles, 120e-9 - cycles
    step = mean(after, 5) - mean(before, 5)
    if abs(step) < 0.2e-3:
        raise ValueError(f"the reference step moved b0 - b4 by only {step * 1e3:.3g} mV")
    return [(mean(after, c) - mean(before, c)) / step for c in range(1, 5)], step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    totals, sources, cbs, bbs = [], [], [], []
    for k in range(8):
        total, source, cb, bb = frozen(folder, k, kelvin)
        totals.append(total)
        sources.append(source)
        cbs.append(cb)
        bbs.append(bb)
    deck.run(folder, "ring", RING.format(step=STEP_UA, loads=LOADS), PARENTS)
    gains, step = ring_gains(folder)
    s_cb = float(np.mean(cbs))
    s_ring = nf.ring_density(s_cb, gains)
    plain = nf.frozen_nf_db(totals, sources)
    print(f"nf_frozen_db = {plain:.4f}")
    print(f"vn_cb_nv = {math.sqrt(s_cb) * 1e9:.4g}")
    print(f"baseband_share_pct = {100 * float(np.mean(bbs)) / float(np.mean(totals)):.4g}")
    for name, gain in zip(("i", "45", "q", "135"), gains):
        print(f"ring_gain_{name} = {gain:.4g}")
    print(f"ring_step_mv = {step * 1e3:.4g}")
    print(f"ring_term_db = {10 * math.log10(1 + s_ring / float(np.mean(totals))):.4f}")
    print("note: the switch-commutation terms of the white-noise paper (eq. 9, 14) are not in this estimate")
    print(f"nf_db = {nf.frozen_nf_db(totals, sources, extra=s_ring):.4f}")


if __name__ == "__main__":
    main()
