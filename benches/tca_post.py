"""Figures of the model from the tca bench's node gm (benches/tca.sp writes gm1.txt, gm3.txt and gm5.txt in
$SIGNOFF_DIR): HR3 and HR5 of the I output through the model's HR formula (model/hrm.py) with ideal LO edges (no
overlap, no skew), each harmonic through the node gm at its own tone (1206.5 and 2009.5 MHz; review finding B8).
This is the transconductors' share of the rejection alone: the mixer bench measures the whole IP's.
Prints model_hr3_db and model_hr5_db (model, on the node gm of the schematic or extracted tca)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import nodegm  # noqa: E402
from model import hrm  # noqa: E402

T_LO = 4 / 1.598e9
TONES = {1: 403.5e6, 3: 1206.5e6, 5: 2009.5e6}   # harmonic of fLO: the mixer bench's tone near it


def figures(folder):
    gms = {h: nodegm.read(Path(folder) / f"gm{h}.txt", f) for h, f in TONES.items()}
    rise, fall = hrm.ideal_edges(T_LO)
    return {"model_hr3_db": hrm.hr_own_tones(gms, rise, fall, T_LO, 3),
            "model_hr5_db": hrm.hr_own_tones(gms, rise, fall, T_LO, 5)}


def main():
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
