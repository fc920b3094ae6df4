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
  3. ring.sp: the whole IP with the LO running (the switch ring that frozen switches can't show). At 10 ns a
     small current steps into the outputs of pair 0's boost amplifier, into one gate line and out of the other (an
     input-referred differential offset of that amplifier, ~I / gm of its input pair); the
     DC of the four output pairs, averaged over 2 LO cycles before (5-10 ns) and after (62.1-67.1 ns), over
     the step of v(b0) - v(b4), gives the gains from one buffer's input error to the four outputs.
  4. sw.sp and ct.sp, block runs for the switch terms of the white-noise paper (L. Lubich, "White noise in
     harmonic rejecting current commutating passive FET mixers", section 3): the switch core's on-conductance
     of a 29-unit and a 12-unit node's switch (1 mV across it, both ends at the b nodes' level from bb0's .op),
     at a gate of vdd and vdd - 50 mV (beta and V_eff = g / beta); the capacitance of t1 and t0 with every
     switch off (tca with its bias into the switch core, .ac at 403.5 MHz); the LO slope S at the switch
     threshold from lo0 in the ring transient. Eq. 9 (direct) and eq. 14 (indirect, f0 = g / (2 pi C_t)) with
     gamma = 1 (a switch in deep triode is a resistor's 4kTg) give two more output densities, times |Z_T|^2.
Then the model's noise factor (model/nf.py), from per phase total = |Z_T|^2 S_i,total + S_bb and source =
|Z_T|^2 S_i,source: F = K (mean total + S_ring + S_switch) / mean source, with K = pi^2/(N^2 sin^2(pi/N)) the
folding factor (white RF noise at every LO harmonic) and S_ring = 2 sum(gain^2) S_v,CB, referred to T0 = 290 K
(the source's share scaled by 290/T); meas/nf.py gives the source's density and the frozen estimate.
The frozen runs' per-device noise (ngspice's print of each device's output density) is summed
into contributor groups, and each group's part of the noise factor is printed beside the ring's and the two
switch terms'. The frozen on-switches also carry some of the indirect mechanism at 403.5 MHz, so the switch
group and the eq. 14 term overlap a little: the estimate errs high there.
Every deck writes its own result files, deleted before it runs.
Prints nf_db and its parts.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, edges, guards, nf, noiseparts  # noqa: E402
from model import nf as model_nf, switchnoise  # noqa: E402

F_IF = 1e6
F_RF = 403.5e6
F_LO = 1.598e9 / 4
PARENTS = ["tca", "cbpair", "divider", "retimer", "phasegen", "hrmcore", "lufhr8"]
# ring step: LO released at 2 ns, the step at 10 ns, the DC read over the 2 LO cycles before it and the 2 cycles
# ending at 67.1 ns, behind the settledness guard (0.1 mV between the first and last cycle of that window). With
# no mismatch the differential outputs are 0 before the step by symmetry; 37 ns after it the 45 pair still drifted
# 100.5 uV (tt), so the step is read 57 ns after it.
RING_STEP = 10e-9
RING_STOP = 67.1e-9
RING_CYCLES = 2
STEP_UA = 1.0  # step current into each gate line: 1 uA over gm ~2.3 mS of the input pair ~0.4 mV at each buffer
THRESHOLD = 0.8  # LO switch threshold: b node (~0.3 V) + Vth
SIN_29 = math.sin(3 * math.pi / 8)  # weight of the 29-unit nodes; the 'unity' switch of the paper is 29/sin(3pi/8)
# contributor groups of the frozen runs' noise, by device name (first match wins; the rest is 'other')
GROUPS = [
    ("source", r"^rs_[pn]$"),
    ("tca_units", r"xtca\.xa\."),
    ("r_f", r"xtca\.xrf"),
    ("tca_bias", r"xtca\.xmh|xbias\."),
    ("switches", r"xsw\."),
    ("cb_sources_loads", r"\.x[12]\.x(msk|ml1|ml2)\.|\.xrl[pn]\."),
    ("cmfb", r"\.xcm\."),
    ("cb_amplifiers", r"xp[0-3]\.x[12]\."),
]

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
wrdata h{k}.txt hmag
noise v(b0,b4) vrfp lin 1 {f} {f} 1
setplot noise1
wrdata out{k}.txt onoise_spectrum
print all > devs_rf{k}.txt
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
op
let vb = v(xcore.b0)
echo "$&vb" > vb{k}.txt
ac lin 1 {f} {f}
let zmag = mag(v(ip)-v(in))
wrdata z{k}.txt zmag
noise v(ip,in) iz_p lin 1 {f} {f} 1
setplot noise1
wrdata bb{k}.txt onoise_spectrum
print all > devs_bb{k}.txt
noise v(xcore.b0,xcore.b4) iz_p lin 1 {f} {f}
setplot noise2
wrdata cb{k}.txt onoise_spectrum
.endc
"""

# switch on-conductance: phase 0 (lo0 on: t1 feeds b7, t0 feeds b0), 1 mV across the switches of t1 and t0,
# gate at vdd - 50 mV and vdd
SW = """
Vdd vdd 0 {{vdd}}
Vlo0 lo0 0 {{vdd}}
Vb b 0 {vb}
Vt1 t1 b 1m
Vt0 t0 b 1m
Xsw t0 t1 b b b b b b b b b b b b b b lo0 0 0 0 0 0 0 0 0 swcore
.control
set wr_singlescale
dc Vlo0 {vlo} {vhi} 0.05
let g29 = -i(vt1)/1m
let g12 = -i(vt0)/1m
wrdata sw.txt g29 g12
.endc
"""

# node capacitance with every switch off: t nodes held at the b level through 1 Gohm, 1 A injected into t1 and
# t0 in turn (a millionth of their reactance at 403.5 MHz)
CT = """
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Rs_p rfp 0 50
Rs_n rfn 0 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 0 0 0 0 0 0 0 0 0 swcore
""" + "".join(f"Rh{i} t{i} h 1G\n" for i in range(8)) + "".join(f"Vb{j} b{j} h 0\n" for j in range(8)) + """Vh h 0 {vb}
Iin1 0 t1 dc 0 ac 1
Iin0 0 t0 dc 0 ac 0
.control
set wr_singlescale
ac lin 1 {f} {f}
let c1 = imag(1/v(t1))/(2*pi*{f})
set c1 = "$&c1"
alter Iin1 ac = 0
alter Iin0 ac = 1
ac lin 1 {f} {f}
let c0 = imag(1/v(t0))/(2*pi*{f})
echo "$c1 $&c0" > ct.txt
.endc
"""

# the whole-IP stimulus (supply, enable, lo_rst release, clock, output loads) of the mixer and offset decks
RING = f'.include "{ROOT / "benches" / "stimulus.inc"}"\n' + """
Rs_p rfp 0 50
Rs_n rfn 0 50
Xdut rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd 0 lufhr8
* step of pair 0's boost amplifier's differential offset: current into one gate line, out of the other (bench currents)
Istep0 0 xdut.xcore.xp0.gp PWL(0 0 {t_step}n 0 {t_edge}n {step}u)
Istep4 0 xdut.xcore.xp0.gn PWL(0 0 {t_step}n 0 {t_edge}n -{step}u)
.save v(ip) v(in) v(o45p) v(o45n) v(qp) v(qn) v(o135p) v(o135n) v(xdut.xcore.b0) v(xdut.xcore.b4) v(xdut.lo0)
* step control as in the mixer deck: trapezoidal, reltol 1e-3 and a 15 ps cap (before/after pairs in doc/design-notes.md);
* KLU as in the mixer deck (a transient: the .noise decks keep the default solver)
.options reltol=1e-3 method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 5p {t_stop}n 0 15p
linearize
wrdata ring.txt v(ip)-v(in) v(o45p)-v(o45n) v(qp)-v(qn) v(o135p)-v(o135n) v(xdut.xcore.b0)-v(xdut.xcore.b4) v(xdut.lo0)
.endc
"""


def scalar(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected one frequency and one value, got {data.shape}")
    return float(data[0, 1])


def fresh(folder, *names):
    """Delete result files before the deck that writes them runs, so that a failed run leaves none behind."""
    for name in names:
        (folder / name).unlink(missing_ok=True)


def frozen(folder, k, kelvin):
    """Phase k: (total, source) output noise density at the I output, S_v,CB, Z_T and the per-device output
    densities (V^2/Hz) summed into contributor groups."""
    lo = "\n".join(f"Vlo{j} lo{j} 0 {'{vdd}' if j == k else 0}" for j in range(8))
    grounds = "\n".join(f"Rg{j} b{j} g{j} 1 noisy=0\nVg{j} g{j} 0 0.3" for j in range(8))
    fresh(folder, f"h{k}.txt", f"out{k}.txt", f"devs_rf{k}.txt")
    deck.run(folder, f"rf{k}", RF.format(lo=lo, grounds=grounds, f=F_RF, k=k), PARENTS)
    h_rf = scalar(folder / f"h{k}.txt")            # ohm: 1 ohm sense, so V per A of i(b0) - i(b4)
    s_rf = scalar(folder / f"out{k}.txt") ** 2     # (V/ohm)^2/Hz: current noise density of i(b0) - i(b4)
    fresh(folder, f"vb{k}.txt", f"z{k}.txt", f"bb{k}.txt", f"devs_bb{k}.txt", f"cb{k}.txt")
    deck.run(folder, f"bb{k}", BB.format(lo=lo, f=F_IF, loads=LOADS, k=k), PARENTS)
    z_t = scalar(folder / f"z{k}.txt")
    s_bb = scalar(folder / f"bb{k}.txt") ** 2
    s_cb = scalar(folder / f"cb{k}.txt") ** 2 / 2   # one buffer's share of the b0 - b4 noise
    source = nf.source_density(z_t, h_rf, kelvin)
    rf = noiseparts.groups(noiseparts.read_print(folder / f"devs_rf{k}.txt"), GROUPS)
    bb = noiseparts.groups(noiseparts.read_print(folder / f"devs_bb{k}.txt"), GROUPS)
    parts = {name: z_t ** 2 * rf[name] + bb[name] for name in rf}
    return z_t ** 2 * s_rf + s_bb, source, s_cb, s_bb, z_t, parts


def switch_block(folder, vb):
    """(g_29, beta_29, v_eff, C_t1, C_t0, g_12): the 29-unit switch's on-conductance at a gate of vdd, its beta
    from the step to vdd - 50 mV, V_eff = g / beta, the capacitance of t1 (29 units) and t0 (12 units), and the
    12-unit switch's on-conductance."""
    fresh(folder, "sw.txt", "ct.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck.run(folder, "sw", SW.format(vb=vb, vlo=vdd - 0.05, vhi=vdd), PARENTS)
    data = np.loadtxt(folder / "sw.txt", ndmin=2)
    if data.shape != (2, 3) or not np.all(np.isfinite(data)):
        raise ValueError(f"sw.txt: expected two gate voltages and two conductances, got {data.shape}")
    (_, g29_low, _), (_, g29, g12) = data
    beta = (g29 - g29_low) / 0.05
    if not (g29 > g29_low > 0 and g12 > 0):
        raise ValueError(f"switch conductances out of order: {g29_low:.4g}, {g29:.4g}, {g12:.4g} S")
    deck.run(folder, "ct", CT.format(vb=vb, f=F_RF), PARENTS)
    c_t1, c_t0 = (float(x) for x in (folder / "ct.txt").read_text().split())
    if not (c_t1 > 0 and c_t0 > 0):
        raise ValueError(f"node capacitances must be positive: {c_t1:.4g}, {c_t0:.4g} F")
    return g29, beta, g29 / beta, c_t1, c_t0, g12


def lo_slope(folder):
    """Mean slope (V/s) of lo0 through the switch threshold, rising and falling, in the ring transient."""
    data = np.loadtxt(folder / "ring.txt", skiprows=1, ndmin=2)
    t, lo0 = data[:, 0], data[:, 6]
    keep = t >= 20e-9
    rise, fall = edges.transition_times(t[keep], lo0[keep], THRESHOLD - 0.1, THRESHOLD + 0.1)
    if len(rise) < 4 or len(fall) < 4:
        raise ValueError("lo0 has too few whole edges through the switch threshold in the ring transient")
    return 0.2 / float(np.mean(np.concatenate([rise, fall])))


def ring_gains(folder):
    """Gains from buffer 0's (and 4's, opposite) input step to the four output pairs, the step of b0 - b4, and
    the settledness guard of the five differential signals over the 'after' window."""
    data = np.loadtxt(folder / "ring.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 7:
        raise ValueError("ring.txt needs time and six columns")
    t = data[:, 0]
    span = RING_CYCLES / F_LO
    before = (RING_STEP - span, RING_STEP)
    after = (RING_STOP - span, RING_STOP)

    def mean(window, column):
        return guards.cycle_mean(t, data[:, column], *window)

    step = mean(after, 5) - mean(before, 5)
    if abs(step) < 0.2e-3:
        raise ValueError(f"the reference step moved b0 - b4 by only {step * 1e3:.3g} mV")
    settled = guards.settledness(t, [data[:, c] for c in range(1, 6)], *after, guards.SETTLE_LIMIT_V["ring"])
    return [(mean(after, c) - mean(before, c)) / step for c in range(1, 5)], step, settled


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    totals, sources, cbs, bbs, zs, groups = [], [], [], [], [], []
    for k in range(8):
        total, source, cb, bb, z_t, parts = frozen(folder, k, kelvin)
        totals.append(total)
        sources.append(source)
        cbs.append(cb)
        bbs.append(bb)
        zs.append(z_t)
        groups.append(parts)
    vb = float((folder / "vb0.txt").read_text())
    g29, beta29, v_eff, c_t1, c_t0, g12 = switch_block(folder, vb)
    fresh(folder, "ring.txt")
    deck.run(folder, "ring", RING.format(step=STEP_UA, t_step=RING_STEP * 1e9, t_edge=RING_STEP * 1e9 + 0.1,
                                         t_stop=RING_STOP * 1e9), PARENTS)
    gains, step, settled = ring_gains(folder)
    slope = lo_slope(folder)
    s_cb = float(np.mean(cbs))
    z2 = float(np.mean(np.square(zs)))
    f0 = switchnoise.corner_frequency(g29, c_t1)
    # the 'unity' switch of the paper: the 29-unit node's switch over its weight sin(3 pi / 8)
    switch = {"beta_max": beta29 / SIN_29, "v_eff": v_eff, "slope": slope, "t_lo": 4 / 1.598e9,
              "g_max": g29 / SIN_29, "f0": f0}
    mean_groups = {name: float(np.mean([g[name] for g in groups])) for name in groups[0] if name != "source"}
    # the model's noise factor from these terms (model/nf.py): K, the frozen runs' added noise, ring, switch terms
    parts = model_nf.noise_factor(totals, sources, mean_groups, s_cb, gains, switch, z2, kelvin)
    f_total = parts["F"]
    fig = {"nf_frozen_db": nf.frozen_nf_db(totals, sources, kelvin=kelvin),
           "vn_cb_nv": math.sqrt(s_cb) * 1e9,
           "baseband_share_pct": 100 * float(np.mean(bbs)) / float(np.mean(totals))}
    fig.update({f"ring_gain_{name}": gain for name, gain in zip(("i", "45", "q", "135"), gains)})
    fig.update({"ring_step_mv": step * 1e3, "sw_g29_ms": g29 * 1e3, "sw_g_ratio_err_pct": 100 * (g29 / g12 * 12 / 29 - 1),
                "sw_veff_v": v_eff, "sw_ct1_ff": c_t1 * 1e15, "sw_ct0_ff": c_t0 * 1e15, "sw_f0_ghz": f0 / 1e9,
                "lo_slope_v_per_ns": slope * 1e-9})
    # each part of the noise factor, in % of F (referred to 290 K); the frozen groups split the 'added' part
    fig.update({f"share_{name}_pct": value for name, value in model_nf.shares_pct(parts).items()})
    fig["ring_term_db"] = 10 * math.log10(f_total / (f_total - parts["ring"]))
    fig["switch_terms_db"] = 10 * math.log10(f_total / (f_total - parts["switch_direct"] - parts["switch_indirect"]))
    fig["nf_without_ring_db"] = 10 * math.log10(f_total - parts["ring"])
    fig["nf_db"] = model_nf.nf_db(parts)
    print("note: an estimate referred to 290 K: frozen-switch .noise with the folding factor, the ring's gains "
          "measured with the LO running, and the switch terms of the white-noise paper (eq. 9, 14)")
    # a ring step that has not settled prints failing figures (99) in place of every figure
    guards.report(settled, fig, {name: 99.0 for name in fig})


if __name__ == "__main__":
    main()
