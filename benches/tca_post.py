"""Figures of the model from the tca bench's node gm (benches/tca.sp writes gm1.txt, gm3.txt, gm5.txt and tca_op.txt in
$SIGNOFF_DIR): HR3 and HR5 of the I output through the model's HR formula (model/hrm.py) with ideal LO edges (no
overlap, no skew), each harmonic through the node gm at its own tone (1206.5 and 2009.5 MHz; review finding B8).
This is the transconductors' share of the rejection alone: the mixer bench measures the whole IP's.
Behind the transconductors' guard (design law 11, meas/guards.py tca_check): the TCA's supply current and the sum of
its node gm at 403.5 MHz, each within 25 % of its hand value; a tripped guard prints model_hr3_db = model_hr5_db = 0.
Prints the guard's ratios, then model_hr3_db and model_hr5_db (model, on the node gm of the schematic or extracted
tca)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import guards, nodegm  # noqa: E402
from model import hrm  # noqa: E402

FAILING = {"model_hr3_db": 0.0, "model_hr5_db": 0.0}


def figures(folder):
    """(guards, figures) of the run in folder."""
    folder = Path(folder)
    gms = {h: nodegm.read(folder / f"gm{h}.txt", f) for h, f in hrm.TONES.items()}
    rise, fall = hrm.ideal_edges(hrm.T_LO)
    checks = guards.tca_check(guards.read_op(folder / "tca_op.txt", "itca_op_ma") * 1e-3, gms[1])
    return checks, {"model_hr3_db": hrm.hr_own_tones(gms, rise, fall, hrm.T_LO, 3),
                    "model_hr5_db": hrm.hr_own_tones(gms, rise, fall, hrm.T_LO, 5)}


def main():
    checks, found = figures(os.environ.get("SIGNOFF_DIR", "."))
    guards.report(checks, found, FAILING)


if __name__ == "__main__":
    main()
