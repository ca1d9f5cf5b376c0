# ==============================================================================
# delays.py
# Controller delays for co-simulation and bench timing
# ==============================================================================
import tomllib
from pathlib import Path

TABLE_PATH = Path(__file__).resolve().parent / "delays.toml"

with open(TABLE_PATH, "rb") as handle:
    TABLE = tomllib.load(handle)["slow"]

# The co-simulation clocks every flop at the plain flops' tree latency. The
# DAC levels carry the rest of their launch, and cmp is delayed so that it
# reaches the model as late as the decision flops' own capture allows.
CLOCK_TREE   = TABLE["clock_tree_ns"] * 1e-9
FLOP_TO_PIN  = TABLE["clock_to_output_ns"] * 1e-9
DAC_GATE     = TABLE["dac_launch_ns"] * 1e-9 - CLOCK_TREE - FLOP_TO_PIN
CMP_DEADLINE = (TABLE["cmp_capture_ns"] - TABLE["cmp_setup_ns"] - TABLE["cmp_wire_ns"]) * 1e-9
CMP_PATH     = CLOCK_TREE - CMP_DEADLINE
CMP_FLOPS    = 11
CMP_LOAD_FF  = TABLE["cmp_pins_ff"] + TABLE["cmp_route_ff"]

if min(CLOCK_TREE, FLOP_TO_PIN, DAC_GATE, CMP_PATH) < 0:
    raise ValueError(f"{TABLE_PATH}: a co-simulation delay comes out negative")
