# ==============================================================================
# test_decision_load.py
# Decision loads against repeated kit flops in ngspice
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wics import benchtiming, delays

ROOT   = Path(__file__).resolve().parents[1]
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI   = KIT / "libs.tech" / "ngspice" / "osdi"
CELLS  = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not installed, so the decision load cannot be tested"
    for needed in (MODELS / "cornerMOSlv.lib", OSDI / "psp103.osdi", CELLS):
        assert needed.is_file(), f"{needed} is missing"
    return path


def repeated_subckt(flops, plain, route_ff):
    """The same load with every flop its own instance."""
    lines = [".subckt repeated_load d clk vdd vss"]
    for index in range(flops - plain):
        lines.append(f"xflop{index} q{index} qb{index} clk d vdd vdd vss sg13g2_dfrbp_1")
    for index in range(flops - plain, flops):
        lines.append(f"xflop{index} q{index} clk d vdd vdd vss sg13g2_dfrbpq_1")
    lines += [f"xroute d vss cparasitic c={route_ff:.1f}f", ".ends repeated_load"]
    return lines


def deck(load_lines, flops, plain):
    """Both loads driven alike through 1 kohm, with the charge each draws."""
    return "\n".join([
        "decision load against repeated flops",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {CELLS}",
        *load_lines,
        *repeated_subckt(flops, plain, 21.9),
        "vdd   vdd   0 1.2",
        "vclk  clk   0 pulse(0 1.2 2n 50p 50p 1.873n 3.846n)",
        "vone  one   0 pulse(0 1.2 1n 50p 50p 3n 7.692n)",
        "vtwo  two   0 pulse(0 1.2 1n 50p 50p 3n 7.692n)",
        "rone  one   d_one 1k",
        "rtwo  two   d_two 1k",
        "xone  d_one clk vdd 0 load_under_test",
        "xtwo  d_two clk vdd 0 repeated_load",
        ".tran 5p 12n",
        ".control",
        "run",
        "meas tran q_one integ i(vone) from=0 to=3n",
        "meas tran q_two integ i(vtwo) from=0 to=3n",
        "meas tran t_one when v(d_one)=0.6 rise=2",
        "meas tran t_two when v(d_two)=0.6 rise=2",
        ".endc",
        ".end",
    ]) + "\n"


def measure(tmp_path, load_lines, flops, plain):
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{OSDI / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    (tmp_path / "run.sp").write_text(deck(load_lines, flops, plain))
    done = subprocess.run([ngspice(), "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {}
    for name in ("q_one", "q_two", "t_one", "t_two"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert match, f"{name} not measured"
        values[name] = float(match[1])
    return values


def under_test(lines):
    return [line.replace(".subckt fine_decision_load", ".subckt load_under_test")
                .replace(".ends fine_decision_load", ".ends load_under_test") for line in lines]


def test_fine_load_matches_eleven_flops(tmp_path):
    plain = delays.TABLE["cmp_plain_flops"]
    lines = benchtiming.load_subckt("fine_decision_load", delays.CMP_FLOPS, plain, 21.9, "fine")
    values = measure(tmp_path, under_test(lines), delays.CMP_FLOPS, plain)
    assert values["q_one"] == pytest.approx(values["q_two"], rel=0.005, abs=0)
    assert values["t_one"] == pytest.approx(values["t_two"], rel=0, abs=1e-12)


def test_load_with_a_flop_missing_is_told_apart(tmp_path):
    plain = delays.TABLE["cmp_plain_flops"]
    lines = benchtiming.load_subckt("fine_decision_load", delays.CMP_FLOPS - 1, plain, 21.9, "fine")
    values = measure(tmp_path, under_test(lines), delays.CMP_FLOPS, plain)
    assert abs(values["q_one"] / values["q_two"] - 1) > 0.02


def test_load_lines_count_every_flop():
    lines = benchtiming.load_subckt("fine_decision_load", 11, 1, 21.9, "fine")
    assert any(line.endswith("sg13g2_dfrbp_1 m=10") for line in lines)
    assert any(line.endswith("sg13g2_dfrbpq_1") for line in lines)
    lines = benchtiming.load_subckt("coarse_decision_load", 6, 0, 21.9, "coarse")
    assert [line for line in lines if "sg13g2_dfrbp" in line] == [
        "xflops q qb clk d vdd vdd vss sg13g2_dfrbp_1 m=6"]
    assert "xroute d vss cparasitic c=21.9f" in lines
