# ==============================================================================
# gmid.py
# gm/ID tables of sg13_lv devices from ngspice sweeps
# ==============================================================================
import argparse
import os
import subprocess
import sys

import numpy as np

from wics import rawfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -25.0),
    "ss_hot": ("mos_ss", 100.0),
    "ff_hot": ("mos_ff", 100.0),
}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
WIDTH_UM = 10.0
VDS = 0.6
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "ft")


def deck(device, section, temp, length_um):
    polarity = -1 if device == "pmos" else 1
    instance = f"n.xm1.nsg13_lv_{device}"
    return f"""gm/ID sweep {device} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib {section}
.temp {temp}
vg g 0 0
vd d 0 {polarity * VDS}
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
.control
save @{instance}[ids] @{instance}[gm] @{instance}[gds] @{instance}[cgg]
dc vg 0 {polarity * 1.2} {polarity * 0.01}
write sweep.raw
.endc
.end
"""


def sweep(device, corner, length_um, workdir):
    section, temp = CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"osdi '{OSDI}'\n")
    with open(os.path.join(workdir, "sweep.sp"), "w") as handle:
        handle.write(deck(device, section, temp, length_um))
    raw = os.path.join(workdir, "sweep.raw")
    if os.path.exists(raw):
        os.remove(raw)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed for {device} {corner} L={length_um}u:\n{result.stdout[-2000:]}")
    vectors = rawfile.read(raw)
    instance = f"n.xm1.nsg13_lv_{device}"
    vgs = np.abs(rawfile.vector(vectors, "v(v-sweep)"))
    drain = np.abs(rawfile.vector(vectors, f"i(@{instance}[ids])"))
    gm = np.abs(rawfile.vector(vectors, f"@{instance}[gm]"))
    gds = np.abs(rawfile.vector(vectors, f"@{instance}[gds]"))
    cgg = np.abs(rawfile.vector(vectors, f"@{instance}[cgg]"))
    floor = 1e-15
    table = np.column_stack([
        vgs, drain, gm, gds, cgg,
        gm / np.maximum(drain, floor),
        drain / WIDTH_UM,
        gm / (2 * np.pi * np.maximum(cgg, floor)),
    ])
    return table[vgs > 0.05]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            for length_um in LENGTHS_UM:
                table = sweep(device, corner, length_um, os.path.join(args.out, "run"))
                name = os.path.join(args.out, f"{device}_{corner}_l{length_um:g}.csv")
                np.savetxt(name, table, delimiter=",", header=",".join(COLUMNS),
                           comments="", fmt="%.6g")
    print(f"gm/ID tables written to {args.out}")


if __name__ == "__main__":
    main()
