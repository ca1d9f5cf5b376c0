# ==============================================================================
# test_crossings.py
# Blocks copied from the sign-off configuration
# ==============================================================================
import tomllib
from pathlib import Path

import pytest

from wics import crossings

ROOT = Path(__file__).resolve().parent.parent

SMALL = """
include = "signoff/x.limits.toml"

[spice]
options = "method=gear"

[[spec]]
name   = "delay"
figure = "cmp.delay_ns"
max    = 1.2

[[cell]]
name      = "latch"
schematic = "circuits/latch.sp"

[[cell]]
name = "sg13g2_inv_1"

[[bench]]
name     = "cmp"
deck     = "benches/cmp.sp"
minutes  = 2
may_fail = ["t_late", "say \\"late\\""]

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:delay"
"""


def test_keeps_cells_benches_and_options_only():
    copied = tomllib.loads(crossings.blocks(SMALL))
    original = tomllib.loads(SMALL)
    assert copied == {key: original[key] for key in ("spice", "cell", "bench")}


def test_project_configuration_round_trips():
    text = (ROOT / crossings.SOURCE).read_text()
    original = tomllib.loads(text)
    copied = tomllib.loads(crossings.blocks(text))
    assert copied["cell"] == original["cell"]
    assert copied["bench"] == original["bench"]
    assert copied["spice"] == original["spice"]
    assert "include" not in copied and "spec" not in copied and "fault" not in copied


def test_values_keep_their_types():
    assert crossings.toml_value(True) == "true"
    assert crossings.toml_value(2) == "2"
    assert crossings.toml_value(1.5) == "1.5"
    assert crossings.toml_value({"vrefp": 1.1}) == "{vrefp = 1.1}"


def test_no_bench_fails():
    text = SMALL.replace("[[bench]]", "[[goal]]").replace("may_fail", "other")
    with pytest.raises(ValueError, match="bench"):
        crossings.blocks(text)


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.blocks(SMALL[: SMALL.index("schematic") + 12])
