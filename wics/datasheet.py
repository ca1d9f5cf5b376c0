# ==============================================================================
# datasheet.py
# Datasheet tables from one sign-off run
# ==============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_values(path):
    """Row values of values.csv as {row: {where: value}}."""
    table = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                table.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not table:
        raise DatasheetError(f"{path}: no rows")
    return table


def read_log(path):
    """Every 'name = number' line of a bench log; the last one of a name counts."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(str(error)) from None
    return {name: float(value) for name, value in VALUE_LINE.findall(text)}


def need(found, name, where):
    if name not in found:
        raise DatasheetError(f"{where} has no {name}")
    return found[name]


class Run:
    """Figures of one sign-off folder (build/signoff/wics)."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = read_values(self.folder / "spec" / "values.csv")

    def row(self, name, corner):
        found = self.values.get(name, {})
        if corner not in found:
            raise DatasheetError(f"values.csv has no {name} at {corner}")
        return found[corner]

    def samples(self, name, corner):
        found = [value for where, value in self.values.get(name, {}).items()
                 if where.startswith(f"{corner} sample ")]
        if not found:
            raise DatasheetError(f"values.csv has no samples of {name} at {corner}")
        return found

    def log(self, bench, run, kind):
        return read_log(self.folder / "spec" / bench / run / kind)

    def printed(self, bench, name, corner, kind="post.log"):
        return need(self.log(bench, corner, kind), name, f"{bench} at {corner}")

    def model(self, name, corner):
        """A model figure over the mismatch samples of one corner."""
        runs = sorted((self.folder / "spec" / "model").glob(f"{corner}_sample_*"))
        if not runs:
            raise DatasheetError(f"no model runs at {corner}")
        return [need(read_log(run / "command.log"), name, str(run)) for run in runs]


# ------------------------------------------------------------------------------
# Characteristics
# ------------------------------------------------------------------------------
# parameter, unit, limit, view, and how each corner's figure is found
def characteristics(run):
    def rows(name):
        return lambda corner: run.row(name, corner)

    def post(bench, name, scale=1.0):
        return lambda corner: scale * run.printed(bench, name, corner)

    def worst_sample(name, pick):
        return lambda corner: pick(run.samples(name, corner))

    def model(name, pick):
        return lambda corner: pick(run.model(name, corner))

    def full_scale(corner):
        return 511.5 * run.printed("channel", "lsb_mv", corner) / 1e3

    return [
        ("LSB, referred to the input", "mV", "", "transistors, extracted comparator", post("channel", "lsb_mv")),
        ("full scale, differential peak", "V", "", "transistors, extracted comparator", full_scale),
        ("code distance from the fitted line, 16 dc levels", "LSB", "1.5 max", "transistors, extracted comparator",
         rows("conversion")),
        ("SNDR at 6.9971 MHz, -1 dBFS, lowest of 8 mismatch samples", "dB", "55 min", "model",
         worst_sample("sndr", min)),
        ("SFDR at 6.9971 MHz, -1 dBFS, lowest of 8 mismatch samples", "dB", "", "model",
         model("sfdr_db", min)),
        ("ENOB, lowest of 8 mismatch samples", "bit", "", "model", model("enob", min)),
        ("model against transistors, 16 dc levels", "LSB", "1 max", "model and transistors, extracted comparator",
         rows("model_agreement")),
        ("DAC error at strobe, redundant steps", "LSB", "4 max", "transistors, extracted comparator",
         rows("dac_redundant")),
        ("DAC error at strobe, last four steps", "LSB", "0.5 max", "transistors, extracted comparator",
         rows("dac_exact")),
        ("comparator delay at 1 mV", "ns", "1.2 max", "extracted", rows("comparator_delay")),
        ("comparator noise, .noise estimate", "mV rms", "0.6 max", "extracted", rows("comparator_noise")),
        ("coarse comparator delay at 1 mV", "ns", "1.2 max", "schematic", rows("coarse_delay")),
        ("DAC error at strobe, redundant steps, coarse mode", "LSB", "1.5 max",
         "transistors, extracted comparator", rows("dac_redundant_coarse")),
        ("sampler SFDR, 64 held samples", "dB", "64 min", "transistors, extracted comparator",
         rows("sampler_sfdr")),
        ("sampling switch on-resistance, 0.1 to 1.1 V", "ohm", "150 max", "schematic",
         rows("switch_on_resistance")),
        ("sampling switch gate stress", "V", "1.65 max", "schematic", rows("switch_gate_stress")),
        ("bootstrap device stress", "V", "1.65 max", "schematic", rows("boost_device_stress")),
        ("power at 20 MS/s, analog blocks and references", "mW", "1.2 max at tt",
         "transistors, extracted comparator",
         post("channel", "power_mw")),
    ]


def number(value):
    """At most five significant figures, about as the benches print them."""
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.5g}"


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for record in [header] + body:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def characteristics_table(run):
    body = []
    for parameter, unit, limit, view, find in characteristics(run):
        values = {corner: find(corner) for corner in CORNERS}
        ordered = [values[corner] for corner in CORNERS]
        body.append([parameter, unit] + [number(value) for value in ordered]
                    + [number(min(ordered)), number(values["tt"]), number(max(ordered)), limit or "none", view])
    header = ["Parameter", "Unit", "tt", "ss_cold", "ff_hot", "Min", "Typ", "Max", "Limit", "View"]
    return list_table(header, body, (30, 6, 7, 7, 7, 7, 7, 7, 9, 13))


def power_table(run):
    body = []
    for name, label in (("power_vdd_uw", "VDD"), ("power_vrefp_uw", "VREFP"), ("power_vrefn_uw", "VREFN")):
        values = [run.printed("channel", name, corner) for corner in CORNERS]
        body.append([label, "uW"] + [number(value) for value in values])
    totals = [1e3 * run.printed("channel", "power_mw", corner) for corner in CORNERS]
    body.append(["total, VDD as drawn and each reference by magnitude", "uW"] + [number(value) for value in totals])
    return list_table(["Supply", "Unit", "tt", "ss_cold", "ff_hot"], body, (40, 8, 12, 12, 12))


def flow_table(run):
    found = run.log("flow", "tt", "command.log")
    rows = [
        ("worst setup slack, slow and fast corners", "setup_slack_ns", "ns"),
        ("worst hold slack, slow and fast corners", "hold_slack_ns", "ns"),
        ("detailed-route violations", "route_violations", "count"),
        ("clock-pin skew, decision flop to its decided flag", "decided_skew_ps", "ps"),
        ("decided flag ahead of its decision at a level gate, largest", "flag_lead_ps", "ps"),
        ("standard cells", "cell_count", "count"),
        ("clock pin to the plain flops (slow)", "clock_tree_ns", "ns"),
        ("plain flop to track, pre_en, data, valid (slow)", "clock_to_output_ns", "ns"),
        ("clock pin to the latest DAC level (slow)", "dac_launch_ns", "ns"),
    ]
    body = []
    for label, name, unit in rows:
        value = need(found, name, "flow log")
        body.append([label, unit, str(int(value)) if unit == "count" else number(value)])
    return list_table(["Figure", "Unit", "Value"], body, (60, 10, 15))


def codes_table(run):
    found = run.log("channel", "tt", "post.log")
    body = []
    for index in range(16):
        level = -0.9 + 0.12 * index
        transistor = int(need(found, f"code_{index:02d}", "channel log at tt"))
        model = int(need(found, f"model_code_{index:02d}", "channel log at tt"))
        body.append([f"{level:+.2f}", str(transistor), str(model)])
    return list_table(["Input (V)", "Transistors", "Model"], body, (20, 20, 20))


def heading(title):
    return [title, "-" * len(title), ""]


def document(run, label):
    lines = [
        ".. Generated by wics/datasheet.py from the sign-off folder of one run;",
        "   edit the generator, not this file.",
        "",
        f"Every figure in this section comes from {label}.",
        "",
    ]
    lines += heading("5.1 Characteristics at each corner")
    lines += ["The electrical characteristics at each corner are listed in the following",
              "table. Typ is the tt figure, and Min and Max span the three corners.", ""]
    lines += characteristics_table(run)
    lines += [""] + heading("5.2 Power by supply")
    lines += ["The mean power of each supply at 20 MS/s is listed in the following table. A",
              "negative figure is power returned into that source.", ""]
    lines += power_table(run)
    lines += [""] + heading("5.3 Codes of the dc levels")
    lines += ["The codes of the 16 dc levels at tt, from the transistors and from the model,",
              "are listed in the following table.", ""]
    lines += codes_table(run)
    lines += [""] + heading("5.4 Controller after the stock flow")
    lines += ["The controller's figures from the stock OpenROAD flow are listed in the",
              "following table.", ""]
    lines += flow_table(run)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wics.datasheet")
    parser.add_argument("folder", help="sign-off folder of the run, e.g. build/signoff/wics")
    parser.add_argument("out", help="generated table file")
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)
    try:
        text = document(Run(args.folder), args.run)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
