"""Guards of every whole-IP deck (review finding R9): a bench that measures a dead bias or a stopped LO must
print failing figures, never a pass and never nothing.

- quiescent supply current with lo_rst held (bias, buffers and TCA on) within 25% of the hand value at the
  corner's rsil;
- output common mode in its window over the measuring window;
- lo0..lo7 rising in order, 312.9 ps +- 10% apart, over the measuring window.

And the transconductors' absolute beside every ratio read from node gm (design law 11; the hr_mismatch gm deck, the
tca and array benches): the TCA's own supply current and the sum of the node gm, each within 25% of a hand value
worked out from the unit's bias (tca_check).
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from meas import edges
from model import hrm

ROOT = Path(__file__).resolve().parents[1]
F_LO = hrm.F_LO
# Quiescent current by hand, lo_rst held, at typical (rsil 7 ohm/sq at 27 C), every current a copy of the
# constant-gm core's 25 uA: the TCA header hdr_m x 25 uA + its 25 uA reference (hdr_m from netlist/tca.spice, so the
# hand value follows it: 1.525 mA at hdr_m = 60), and the rest, IQ_REST_MA: 8 buffer sinks x 25 uA = 0.2 mA; 4 boost
# amplifiers x 35 units of 5 uA (tail 33, common-mode amplifier 1, common-mode source 1) = 0.70 mA; 4 CMFB x
# (6.25 uA tail + 12.5 uA bleed) = 0.075 mA; bias core 2 x 25 uA, vbpc leg 6.25 uA, vbref replica 2 x 25 uA =
# 0.106 mA; the vcmref divider (vdd / 80 kohm, 15 uA, left unscaled: 0.6 %). Sum 2.61 mA at hdr_m = 60.
IQ_REF_MA = 0.025
IQ_REST_MA = 0.2 + 0.70 + 0.075 + 0.106
RSIL_OHM_SQ = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}   # at 27 C
RSIL_TC_PER_K = 3.1e-3      # rsil temperature coefficient, about +3100 ppm/K
MU_TEMP_EXP = 1.5           # carrier mobility goes as T^-1.5
VCM_WINDOW = (0.45, 0.70)   # output common mode, V (vdd/2 from the vcmref divider: 0.54-0.66 V over the supply)
LO_THRESHOLD = 0.8          # switch threshold: b node (0.3 V) + Vth


def _temp(temp):
    """The corner temperature in C: temp, else $SIGNOFF_TEMP, else 27 C (typical)."""
    if temp is None:
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return float(temp)


def rsil_scale(res="typ", temp=None):
    """R_B at the rsil corner res and temperature temp (C) over R_B at typical and 27 C."""
    if res not in RSIL_OHM_SQ:
        raise ValueError(f"no rsil corner {res!r}")
    return RSIL_OHM_SQ[res] / RSIL_OHM_SQ["typ"] * (1 + RSIL_TC_PER_K * (_temp(temp) - 27.0))


def core_scale(res="typ", temp=None):
    """How the constant-gm core's current at (res, temp) compares with typical at 27 C: it goes as
    1/(mu R_B^2), with mu ~ T^-1.5 and R_B from the rsil corner and its temperature coefficient."""
    kelvin = _temp(temp) + 273.15
    return (kelvin / 300.15) ** MU_TEMP_EXP / rsil_scale(res, temp) ** 2


# The constant-gm core's own current (its copy into itca), from the bias block's .op with the TCA header as the
# itca load (ngspice on netlist/bias.spice at each kit corner): 28.7 uA at tt, typical rsil, 27 C, 1.2 V (the
# square-law 25 uA leaves out M2's body effect). At typical rsil it moves under 2 % from -20 to 85 C (mobility's
# fall and R_B's rise cancel) and within +-4 % over tt, ff, ss, sf and fs; it goes as 1/R_B^2 with the rsil corner
# and rises ~6.6 % per 0.12 V of supply (the uncascoded mirror's output resistance).
CORE_TT_A = 28.7e-6
CORE_PER_VOLT = 0.55        # relative rise of the core current per volt of supply


def core_current(res="typ", vdd=1.2):
    """The core's current (A) at the rsil corner res and supply vdd: CORE_TT_A (R_B,typ / R_B,res)^2 (1 + 0.55/V
    (vdd - 1.2 V)). The bias block's .op lies within 16 % of it at the four corners and the four crossings:
    -0.1 % tt, +4.5 % ss_cold, -12.8 % ss_hot, -4.8 % ff_cold, +15.9 % ff 1.08 V 85 C wcs, -13.6 % ss 1.08 V
    -20 C bcs, +1.8 % sf and -0.4 % fs at 1.08 V -20 C."""
    return CORE_TT_A / rsil_scale(res, 27.0) ** 2 * (1 + CORE_PER_VOLT * (float(vdd) - 1.2))


def hand_iq_ma(res="typ", temp=None, params=None):
    """The hand value of the quiescent current (mA) at the rsil corner res and temperature temp (C): the TCA's
    (hdr_m + 1) copies of the core's 25 uA and the rest (IQ_REST_MA), scaled with the core's current."""
    params = params or tca_params()
    return ((params["hdr_m"] + 1) * IQ_REF_MA + IQ_REST_MA) * core_scale(res, temp)


def read_op(path, name="iq_op_ma"):
    """The current (mA) that a deck wrote as 'NAME = value' (the quiescent current iq_op_ma by default)."""
    text = open(path).read().strip()
    found, _, value = text.partition("=")
    if found.strip() != name:
        raise ValueError(f"{path}: expected '{name} = value', got {text!r}")
    return float(value)


def check(iq_op_ma, t, outs, los, start, stop, res="typ"):
    """Each guard as (name, value, ok). outs holds (p, n) pairs of output waveforms on time t; res is the
    corner's rsil section (typ, bcs, wcs)."""
    found = [("iq_op_ma", iq_op_ma, abs(iq_op_ma / hand_iq_ma(res) - 1) <= 0.25)]
    t = np.asarray(t, dtype=float)
    keep = (t >= start) & (t <= stop)
    if not keep.any():
        raise ValueError("no sample inside the measuring window")
    for n, (p, m) in enumerate(outs):
        vcm = float(np.mean((np.asarray(p)[keep] + np.asarray(m)[keep]) / 2))
        found.append((f"vcm{n}_v", vcm, VCM_WINDOW[0] <= vcm <= VCM_WINDOW[1]))
    lo = edges.phase_edges(t, los, LO_THRESHOLD, start=start)
    seq = [(time, k) for time, k in edges.rise_sequence(lo) if time <= stop]
    count = max(int((stop - start) * F_LO * 8) - 8, 1)  # rises of whole phases inside the window
    first = seq[0][1] if seq else 0
    errors = edges.order_errors(lo, count, first=first)
    spacing = float(np.max(edges.spacing_errors(lo, count, 1 / F_LO))) if len(seq) >= 2 else math.inf
    found.append(("lo_order_errors", errors, errors == 0))
    found.append(("lo_spacing_err_ps", spacing * 1e12, spacing <= 0.1 / (8 * F_LO)))
    return found


def report(found, figures, failing):
    """Print the guards and the figures; a tripped guard replaces each figure that has a failing value (every figure
    a row may judge) by that value, and says so. Figures without one are printed as measured."""
    tripped = [name for name, _, ok in found if not ok]
    for name, value, _ in found:
        print(f"{name} = {value:.6g}")
    if tripped:
        replaced = [name for name in figures if name in failing]
        print(f"guard tripped: {', '.join(tripped)}; {', '.join(replaced)} below are failing values, not measurements")
        figures = {name: failing.get(name, value) for name, value in figures.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return not tripped


# Settledness (review finding B10): the differential mean over the first and over the last whole LO cycle of the
# measuring window, after the fitted tones are subtracted, may differ by no more than this much (V). The mixer's 20 uV
# was set with each tone at 4 mV (SETTLE_LEVEL_V); a tone's start-up tail and every product read beside it scale
# with the tone's level, so the tone decks (mixer, model) hold the same share of it: tone_settle_limit().
SETTLE_LIMIT_V = {"mixer": 20e-6, "offset": 0.1e-3, "ring": 0.1e-3}
SETTLE_LEVEL_V = 4e-3
MIXER_DECK = ROOT / "benches" / "mixer.sp"


def mixer_level(path=None):
    """The differential amplitude (V, open circuit) of each tone of the mixer bench, its deck's one .param arf: the
    level the model's single tone takes too."""
    path = Path(path or MIXER_DECK)
    found = re.findall(r"(?im)^\.param\s+arf\s*=\s*(\S+)", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path.name}: expected one .param arf, found {len(found)}")
    return si_value(found[0])


def tone_settle_limit(level=None):
    """The settledness limit (V) of a deck whose tones stand at level (V; default the mixer bench's): 20 uV at 4 mV,
    in proportion."""
    level = mixer_level() if level is None else float(level)
    if not (math.isfinite(level) and level > 0):
        raise ValueError(f"a tone level must be positive, got {level!r}")
    return SETTLE_LIMIT_V["mixer"] * level / SETTLE_LEVEL_V


def cycle_mean(t, v, start, stop):
    """Mean of v over [start, stop] by trapezoids, the end values interpolated on the time points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"{start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(vv, tt) / (stop - start))


def settledness(t, diffs, start, stop, limit, tones=()):
    """The settledness guard of each differential signal in diffs over the window [start, stop]: DC and a sine at
    each frequency of tones are fitted jointly over the window, the tones (not the DC) are subtracted, and the mean
    of what is left over the first whole LO cycle of the window is compared with its mean over the last whole LO
    cycle. Returns (name, drift in uV, ok) per signal, ok while the drift is within limit (V)."""
    from meas import tones as tone_fit  # a function-level import keeps guards importable on its own
    t = np.asarray(t, dtype=float)
    cycle = 1 / F_LO
    if stop - start < 2 * cycle * (1 - 1e-9):
        raise ValueError(f"a window of {stop - start:g} s holds fewer than two whole LO cycles")
    if not limit > 0:
        raise ValueError(f"the settledness limit must be positive, got {limit!r}")
    found = []
    for n, diff in enumerate(diffs):
        tw, vw = tone_fit.window(t, diff, start, stop)
        rest = np.asarray(diff, dtype=float)
        if len(tones):
            for f, amp in tone_fit.sine_fit(tw, vw, tones).items():
                rest = rest - np.real(amp * np.exp(2j * np.pi * f * t))
        drift = abs(cycle_mean(t, rest, stop - cycle, stop) - cycle_mean(t, rest, start, start + cycle))
        found.append((f"drift{n}_uv", drift * 1e6, drift <= limit))
    return found


# ---- The transconductors' absolute (design law 11) -----------------------------------------------------------------
# A 12:29 passive path (Cin - R_f - Cout) alone keeps HR3 at 34-39 dB with the units dead, so every bench that reads
# a ratio from node gm guards the TCA's own supply current and the sum of its node gm, each within 25 % of a hand
# value from the unit's bias. The sizes come from netlist/tca.spice's .subckt line (tca_params), so that a change of
# hdr_m, cin_w or cout_w moves the hand values with it.
TCA_NETLIST = ROOT / "netlist" / "tca.spice"
TCA_LIMIT = 0.25
CMIM_F_PER_M2 = 1.5e-3      # cap_cmim area density, 1.5 fF/um2 (the kit's cmim_core CJ at cap_typ)
CMIM_F_PER_M = 40e-12       # and its edge, 40 aF/um (CJSW)
# The unit's gm/ID, NMOS and PMOS together (each carries the unit's current), and its gate capacitance Cgg: .op of the
# tca bench's deck at tt, 27 C (`signoff sim signoff/lufhr8.toml tca --corner tt`, extracted array), node 0's devices
# over its 12 units: 8.71 uA a unit, gm 0.334 mS, Cgg 2.68 fF (NMOS) + 10.37 fF (PMOS). In moderate inversion gm/ID
# goes as 1/T (33.3 /V at 85 C, 48.5 /V at -20 C and 6.0 uA, 38.9 /V at -20 C and 12.3 uA on the same deck).
GMID_UNIT_27C = 38.4        # 1/V
CGG_UNIT_F = 13.05e-15
# The unit's own output capacitance C_o (drains, Cgd, o wiring), which takes a share of its current from Cout: the
# merge bench's co_unit_ff on the extracted array at tt (`signoff sim signoff/tca_array.toml merge --corner tt`).
CO_UNIT_F = 9.97e-15
# What else of the unit's gm does not reach its buffer from the gate: the switch's and the buffer's share (the model
# bench's model_share, 0.80-0.82 at tt, 0.62 at ss_hot), R_f's feedback and the gate's Miller charge. Not worked out
# term by term: the sum of the node gm over the hand value without this factor read 0.703 tt, 0.541 ss_hot, 0.741
# ss_cold, 0.588 ff_cold with cin_w 8.11 um and hdr_m 50, and 0.715, 0.577, 0.760, 0.595 with cin_w 11.5 um, hdr_m 60
# and rf_l 555.9 um (tca bench, extracted array, the TCA's own supply current); 0.64 is the middle of both.
REST_SHARE = 0.64

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def si_value(text):
    """A SPICE number with its scale suffix ('8.11u', '370.1u', '50', '1meg'); anything else raises ValueError."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * (_SI[found[2]] if found[2] else 1.0)


def tca_params(path=None):
    """The parameters on the .subckt line of tca (cin_w, cout_w, rf_l, rf12_w, rf29_w, hdr_m) as floats (m, or a
    count). A missing line or parameter, or a value that is not a plain number, raises ValueError."""
    path = Path(path or TCA_NETLIST)
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    line = next((ln for ln in text.splitlines() if re.match(r"\s*\.subckt\s+tca\s", ln, re.I)), None)
    if line is None:
        raise ValueError(f"{path.name}: no .subckt tca line")
    params = {k.lower(): si_value(v) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    missing = [k for k in ("cin_w", "cout_w", "hdr_m") if k not in params]
    if missing:
        raise ValueError(f"{path.name}: .subckt tca has no {', '.join(missing)}")
    return params


def cmim_f(side):
    """Capacitance (F) of one square cap_cmim of the given side (m), area and edge."""
    return CMIM_F_PER_M2 * side ** 2 + CMIM_F_PER_M * 4 * side


def hand_itca(res="typ", vdd=1.2, params=None):
    """The TCA's own supply current by hand (A): the header's diode carries I_ref and its mirror hdr_m I_ref, with
    I_ref the bias core's current at the rsil corner and supply (core_current)."""
    params = params or tca_params()
    return (params["hdr_m"] + 1) * core_current(res, vdd)


def hand_gtot(itca, temp=None, params=None):
    """The sum of the eight node gm magnitudes by hand (S), given the TCA's supply current itca (A): the units carry
    hdr_m / (hdr_m + 1) of it, at the unit's gm/ID (GMID_UNIT_27C, as 1/T); the pin's share on the gate
    Cin / (Cin + Cgg); the unit's share through Cout, Cout / (Cout + C_o); and REST_SHARE. 164 units of I/164 each
    sum to the units' current, so the count drops out."""
    params = params or tca_params()
    if not (math.isfinite(itca) and itca >= 0):
        raise ValueError(f"the TCA current must be finite and not negative, got {itca!r}")
    units = itca * params["hdr_m"] / (params["hdr_m"] + 1)
    gmid = GMID_UNIT_27C * 300.15 / (_temp(temp) + 273.15)
    cin, cout = cmim_f(params["cin_w"]), cmim_f(params["cout_w"])
    return units * gmid * cin / (cin + CGG_UNIT_F) * cout / (cout + CO_UNIT_F) * REST_SHARE


def tca_check(itca, gms, res=None, vdd=None, temp=None, params=None):
    """The transconductors' guards as (name, value, ok): the TCA's supply current itca (A, from the deck's .op) over
    its hand value, and the sum of the node gm magnitudes gms (S, the eight at 403.5 MHz) over the hand value at
    that current; each ok within 25 %. res, vdd and temp default to the corner that signoff gives."""
    res = os.environ.get("SIGNOFF_RES", "typ") if res is None else res
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2")) if vdd is None else float(vdd)
    params = params or tca_params()
    gms = np.asarray(gms, dtype=complex)
    if gms.shape != (hrm.N,) or not np.all(np.isfinite(gms)):
        raise ValueError(f"need {hrm.N} finite node gm, got {gms!r}")
    i_ratio = itca / hand_itca(res, vdd, params)
    # no current (a dead header, or leakage the wrong way) leaves no hand gm: the ratio reads as infinite
    g_ratio = float(np.sum(np.abs(gms))) / hand_gtot(itca, temp, params) if itca > 0 else math.inf
    return [("itca_over_hand", i_ratio, abs(i_ratio - 1) <= TCA_LIMIT),
            ("gtot_over_hand", g_ratio, abs(g_ratio - 1) <= TCA_LIMIT)]
