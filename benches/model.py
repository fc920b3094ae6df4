"""model bench (command): the model's conversion gain from block runs at the corner, against the transistors' from
the IP's own single-tone transient.

Runs of plain decks at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn array as its
extraction):
  1. benches/model_blocks.sp: the RF core held in LO phase 0 (benches/rfcore.inc: tca, switch core, the real bias
     block and buffer pairs, each b node behind a 0 V sense source, the analog core's estimated wire loads and the
     output pins' 200 fF). .op; .ac at 403.5 MHz: the node gm into the buffers g_b,i and each buffer's input
     impedance Z_b; .ac of the I pair with 1 A of differential current injected at b0 - b4: its transimpedance Z_T
     at 4 MHz and swept 0.1-100 MHz (20 points a decade); .ac at 403.5 MHz with every switch off, the RF pins held
     and 1 A injected into each t node (in antiphase on the rfn nodes, as the signal drives them): the node's
     output admittance Y_t,i. A lone R_L (the pair's rsil, 0.6 V common mode) gives R_L at the corner.
  2. benches/model_gt.sp: the tca with its bias, each t node held at the b nodes' DC level through a 0 V sense
     source: the short-circuit node gm g_t,i at 403.5 MHz.
  3. benches/switch_on.sp (the noise bench's switch deck): the switch core alone in phase 0, both ends at the b
     nodes' level, 1 mV across a 29-unit and a 12-unit node's switch: R_on = 1 / g with the gate at vdd.
  4. benches/lo_edges.sp (the hr_mismatch bench's edge run): phasegen into the switch core on the whole-IP decks'
     clock, the 16 LO edge times of one cycle.
  5. benches/model_tran.sp: the whole IP (the mixer deck's stimulus and step control) with the wanted tone alone,
     403.5 MHz (IF 4 MHz), at the mixer bench's wanted-tone level from 50 ohm per side; the tone at the pins and at the I output
     by least-squares sine fits over the window (TSTART-TSTOP), behind the mixer bench's guards (quiescent current,
     output common mode, LO order, settledness).
The model (model/gain.py): the share of each node's current that reaches its buffer a_i = 1 / (1 + Y_t,i (R_on,i +
Z_b)), g_b,i = a_i g_t,i, commutated with the 16 edges (model/hrm.py), G = |c_1| / 2 x R_L x |H(4 MHz)|, H = Z_T /
R_L. Prints gain_error_db = |model - transistors| in dB, model_gain_db, tran_gain_db and every block figure, and
writes gain_if.txt (IF in Hz, the model's gain in dB: the gain at 4 MHz scaled by |H(IF)| / |H(4 MHz)|).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, edges, guards, nodegm, switch_on, tones  # noqa: E402
from model import gain, hrm  # noqa: E402


def _bench(name):
    """benches/NAME.py as a module (the benches are scripts, not a package)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


hr_mismatch = _bench("hr_mismatch")   # its edge reader (the edge run benches/lo_edges.sp is both benches')

F_LO = hrm.F_LO
T_LO = hrm.T_LO
F_RF = hrm.TONES[1]
F_IF = F_RF - F_LO
PHASE0_BUFFER = hr_mismatch.PHASE0_BUFFER   # in LO phase 0 node i feeds b_(8 - i) mod 8 (swcore)
WEIGHTS = hrm.WEIGHTS
SWITCH_DECK = "benches/switch_on.sp"   # the noise bench's switch deck: the on-conductance at a gate of vdd
DECKS = {"blocks": "benches/model_blocks.sp", "gt": "benches/model_gt.sp", "edges": hr_mismatch.EDGE_DECK,
         "tran": "benches/model_tran.sp"}
# Fit window: LO released at 2 ns (stimulus.inc); the IF starts from zero there, and its start-up tail is within the
# settledness guard from 80 ns at tt and ss_cold with the fit below (doc/design-notes.md, section Model); 90 ns leaves
# the guard more than half its limit at both
TSTART = 90e-9
TSTOP = TSTART + 40 * T_LO   # 40 whole LO cycles, 100.1 ns
# what is fitted: the one tone the deck drives, at the pins (the LO's kick-back there is under 0.15 uV, -90 dBc) and at
# the output (with DC). Its own third IF harmonic, 12 MHz, was the one product at the output (-62.5 dBc at tt with
# the tone at 4 mV); at the mixer bench's level it reads -89 dBc, 0.3 uV, under a tenth of the guard's limit
PIN_FREQS = (F_RF,)
OUT_FREQS = (F_IF,)


OUTPUTS = {
    "blocks": ("op.txt", "gmb.txt", "zb.txt", "zt4.txt", "ztf.txt", "yt.txt"),
    "gt": ("gt.txt",),
    "sw": ("sw.txt",),
    "edges": ("los.txt",),
    "tran": ("guard_op.txt", "tran_pins.txt", "tran_outs.txt", "tran_los.txt"),
}


def fresh(folder, run):
    """Delete a run's result files before it runs, so that a failed run leaves none behind."""
    for name in OUTPUTS[run]:
        (Path(folder) / name).unlink(missing_ok=True)


def numbers(path, count):
    """The whitespace-separated numbers of a one-line file, exactly count of them, finite."""
    words = Path(path).read_text().split()
    try:
        values = [float(w) for w in words]
    except ValueError as err:
        raise ValueError(f"{Path(path).name}: unparsed value ({err})") from err
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise ValueError(f"{Path(path).name}: expected {count} finite numbers, got {words!r}")
    return values


def sweep(path):
    """(f, Z) of a wrdata file of one complex value per frequency, rising frequency."""
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{Path(path).name}: expected rows of frequency and one complex value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{Path(path).name}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def pole_hz(freqs, h):
    """-3 dB frequency of |h| against its value at the lowest frequency (interpolated on log f)."""
    mag = np.abs(h) / abs(h[0])
    below = np.flatnonzero(mag < 1 / math.sqrt(2))
    if not len(below) or below[0] == 0:
        raise ValueError("the pair's response never falls 3 dB inside the sweep")
    k = below[0]
    x = np.log(freqs[k - 1:k + 1])
    y = mag[k - 1:k + 1] - 1 / math.sqrt(2)
    return float(math.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def block_figures(folder):
    """The model's parameters from the block runs and the model's gain, as (figures, gain_if rows)."""
    folder = Path(folder)
    vb, r_l = numbers(folder / "op.txt", 2)
    g_b = nodegm.read(folder / "gmb.txt", F_RF)
    z_b = nodegm.row(folder / "zb.txt", F_RF, 8)
    z_t4 = nodegm.row(folder / "zt4.txt", F_IF, 1)[0]
    f_sweep, z_sweep = sweep(folder / "ztf.txt")
    y_t = nodegm.row(folder / "yt.txt", F_RF, 8)
    g_t = nodegm.read(folder / "gt.txt", F_RF)
    _, g29, g12 = switch_on.read(folder / "sw.txt")
    r29, r12 = 1 / g29[1], 1 / g12[1]   # the gate at vdd
    r_on = np.array([r12 if w == 12 else r29 for w in WEIGHTS])
    rise, fall = hr_mismatch.lo_edges(folder)

    share = gain.share(y_t, r_on, z_b)
    share_sim = g_b / g_t
    g_model = share * g_t
    h4 = z_t4 / r_l
    gain_db = gain.conversion_gain_db(g_model, rise, fall, T_LO, r_l, h4)
    following = np.concatenate([rise[1:], [rise[0] + T_LO]])
    fig = {}
    for i in range(8):
        fig[f"ext_gt_node{i}_ms"] = abs(g_t[i]) * 1e3
    fig["ext_gtot_ms"] = float(np.sum(np.abs(g_t))) * 1e3
    fig["ext_ct_node0_ff"] = y_t[0].imag / (2 * math.pi * F_RF) * 1e15
    fig["ext_ct_node1_ff"] = y_t[1].imag / (2 * math.pi * F_RF) * 1e15
    fig["sch_ron12_ohm"] = r12
    fig["sch_ron29_ohm"] = r29
    fig["sch_zb_ohm"] = float(np.mean(np.abs(z_b)))
    fig["sch_vb_v"] = vb
    fig["sch_rl_ohm"] = r_l
    fig["sch_h4"] = abs(h4)
    # the commutation's gain factor |c_1| / 2 / G_tot with these edges (0.0932 for ideal edges and 12:29 weights)
    fig["model_gain_factor"] = gain.gain_factor(rise, fall, T_LO)
    fig["sch_pole_mhz"] = pole_hz(f_sweep, z_sweep) / 1e6
    fig["sch_overlap_ps"] = float(np.mean(fall - following)) * 1e12
    fig["model_share12"] = float(np.mean(np.abs(share[[0, 3, 4, 7]])))
    fig["model_share29"] = float(np.mean(np.abs(share[[1, 2, 5, 6]])))
    fig["model_share_err_pct"] = float(np.max(np.abs(share / share_sim - 1))) * 100
    fig["model_gain_factor"] = gain.commutation(g_model, rise, fall, T_LO) / float(np.sum(np.abs(g_model)))
    fig["model_gain_db"] = gain_db
    ifs = gain.gain_vs_if(gain_db, h4 * r_l, f_sweep, z_sweep)
    return fig, list(zip(f_sweep, ifs))


def tran_gain(folder, start=None, stop=None):
    """The transistors' gain (dB) from the single-tone run, and its guards: the 4 MHz tone of the differential I
    output over the 403.5 MHz tone of the differential pin voltage, each by a least-squares fit over the window
    (PIN_FREQS at the pins, DC and OUT_FREQS at the output)."""
    folder = Path(folder)
    start = TSTART if start is None else start
    stop = TSTOP if stop is None else stop
    t_pin, (rfp, rfn) = edges.read_wrdata(folder / "tran_pins.txt", ["v(rfp)", "v(rfn)"])
    t_out, (ip, inn, qp, qn) = edges.read_wrdata(folder / "tran_outs.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"])
    t_lo, los = edges.read_wrdata(folder / "tran_los.txt", [f"v(xdut.lo{k})" for k in range(8)])
    tw, vw = tones.window(t_pin, rfp - rfn, start, stop)
    v_pin = tones.sine_fit(tw, vw, PIN_FREQS)[F_RF]
    tw, vw = tones.window(t_out, ip - inn, start, stop)
    out = tones.sine_fit(tw, vw, OUT_FREQS)
    iq = guards.read_op(folder / "guard_op.txt")
    checks = guards.check(iq, t_lo, ((ip, inn), (qp, qn)), los, start, stop, os.environ.get("SIGNOFF_RES", "typ"))
    checks += guards.settledness(t_out, (ip - inn, qp - qn), start, stop, guards.tone_settle_limit(), OUT_FREQS)
    return tones.db(out[F_IF] / v_pin), checks


def cpu_seconds(folder, run):
    """CPU time (s) of a run from ngspice's `rusage all` print in its log ('Total analysis time (seconds) = x',
    user and system time of the analyses)."""
    text = (Path(folder) / f"{run}.log").read_text()
    found = re.findall(r"Total (?:CPU|analysis) time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{run}.log: no CPU time from rusage")
    return float(found[-1])


def write_gain_if(folder, rows):
    lines = ["# if_hz gain_db (model: the model's conversion gain at 4 MHz, block runs of the model bench at "
             f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, scaled by |H(IF)| / |H(4 MHz)| of the I pair's .ac)"]
    lines += [f"{f:.6e} {g:.6f}" for f, g in rows]
    (Path(folder) / "gain_if.txt").write_text("\n".join(lines) + "\n")


def run_blocks(folder):
    fresh(folder, "blocks")
    deck.run_file(folder, "blocks", DECKS["blocks"])
    vb = numbers(Path(folder) / "op.txt", 2)[0]
    fresh(folder, "gt")
    deck.run_file(folder, "gt", DECKS["gt"], {"vb": vb})
    fresh(folder, "sw")
    deck.run_file(folder, "sw", SWITCH_DECK, {"vb": vb})
    fresh(folder, "edges")
    deck.run_file(folder, "edges", DECKS["edges"])


def run_tran(folder, stop=None):
    fresh(folder, "tran")
    # 0.1 ns past the window, so that the record (linearized on 5 ps) covers its end
    deck.run_file(folder, "tran", DECKS["tran"], {"arf": guards.mixer_level(), "tstop": f"{(stop or TSTOP) + 0.1e-9:.6g}"})


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_blocks(folder)
    fig, rows = block_figures(folder)
    write_gain_if(folder, rows)
    run_tran(folder)
    tran_db, checks = tran_gain(folder)
    print("note: model_* and gain_error_db are figures of the model; ext_* and tran_gain_db come from runs that "
          "hold the drawn array as its extraction; sch_* from schematic blocks (pair, switch core, phase generator)")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    print(f"tran_cpu_s = {cpu_seconds(folder, 'tran'):.6g}")
    # a tripped guard prints failing figures in place of the transistors' gain and the model's error
    guards.report(checks, {"tran_gain_db": tran_db, "gain_error_db": abs(fig["model_gain_db"] - tran_db)},
                  {"tran_gain_db": -99.0, "gain_error_db": 99.0})


if __name__ == "__main__":
    main()
