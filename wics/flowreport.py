# ==============================================================================
# flowreport.py
# Slack, skew and delays from the controller's flow reports
# ==============================================================================
import json
import re
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
FLOW_WORK   = ROOT / "build" / "flow"
RUN         = "ihp-sg13g2/wics_controller/base"
TIMING      = f"reports/{RUN}/wics_timing.rpt"
ROUTE       = f"logs/{RUN}/5_2_route.json"
FINAL       = f"logs/{RUN}/6_report.json"
DELAY_TABLE = ROOT / "wics" / "delays.toml"

CORNERS     = ("slow", "fast")
STEPS       = 10
PLAIN       = ("track", "pre_en", "valid", "data[0]")
CMP_FLOPS   = 11


class FlowReportError(Exception):
    pass


def dac_levels():
    levels = []
    for side in ("p", "n"):
        levels += [f"{side}_a[{bit}]" for bit in range(9, -1, -1)]
        levels += [f"{side}_b[{bit}]" for bit in range(8, -1, -1)]
    return levels


# ------------------------------------------------------------------------------
# Report text
# ------------------------------------------------------------------------------
def sections(text):
    """Sections of wics_timing.rpt by title, each a list of lines."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("#### "):
            title = line[5:].strip()
            if title in found:
                raise FlowReportError(f"section '{title}' appears twice")
            found[title] = []
        elif title is None:
            if line.strip():
                raise FlowReportError(f"text before the first section: {line!r}")
        else:
            found[title].append(line)
    return found


def slack_table(lines):
    """Worst slack of each path group from a slack_only report."""
    groups = {}
    for line in lines:
        if not line.strip() or re.fullmatch(r"-+", line.strip()) or re.fullmatch(r"Group\s+Slack", line.strip()):
            continue
        match = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowReportError(f"unparsed slack line: {line!r}")
        groups[match[1]] = float(match[2])
    if not groups:
        raise FlowReportError("slack report holds no path group")
    return groups


PIN_ROW  = re.compile(r"([\^v]) (\S+) \(([^)]+)\)")
LABELS   = (
    r"clock \S+ \((rise|fall) edge\)",
    r"clock source latency",
    r"clock network delay \((propagated|ideal)\)",
    r"clock reconvergence pessimism",
    r"(?:[\^v] )?input external delay",
    r"output external delay",
    r"library (setup|hold|recovery|removal) time",
)
HEADERS  = ("Startpoint:", "Endpoint:", "Path Group:", "Path Type:", "Corner:")


def paths(lines):
    """Timing paths of a full_clock_expanded report.

    Each path is a dict with startpoint, endpoint, corner, arrival and
    required (lists of rows), and slack. A row is a dict of delay, time, and
    either pin, edge and cell, or label.
    """
    found = []
    path = None
    part = None
    last_header = None
    for line in lines:
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped):
            continue
        if stripped.startswith(HEADERS):
            key, _, value = stripped.partition(":")
            if key == "Startpoint":
                path = {"arrival": [], "required": [], "slack": None}
                found.append(path)
                part = None
            if path is None:
                raise FlowReportError(f"{key} outside a path")
            path[key.lower().replace(" ", "_")] = value.split()[0] if value.split() else ""
            last_header = key
            continue
        if stripped.startswith("(") and last_header in ("Startpoint", "Endpoint"):
            continue
        if path is None:
            raise FlowReportError(f"unparsed line outside a path: {line!r}")
        if re.fullmatch(r"Delay\s+Time\s+Description", stripped):
            part = "arrival"
            continue
        last_header = None
        if part is None:
            raise FlowReportError(f"unparsed line in a path header: {line!r}")

        match = re.fullmatch(r"(-?\d+\.\d+)\s+(data arrival time|data required time)", stripped)
        if match:
            if part == "arrival" and match[2] == "data arrival time":
                part = "required"
            elif part == "required" and match[2] == "data required time":
                part = "summary"
            continue
        match = re.fullmatch(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", stripped)
        if match:
            path["slack"] = float(match[1])
            part = "done"
            continue
        match = re.fullmatch(r"(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(.+)", stripped)
        if not match or part not in ("arrival", "required"):
            raise FlowReportError(f"unparsed path line: {line!r}")
        row = {"delay": float(match[1]), "time": float(match[2])}
        description = match[3]
        pin = PIN_ROW.fullmatch(description)
        if pin and "external delay" not in description:
            row.update(edge=pin[1], pin=pin[2], cell=pin[3])
        elif any(re.fullmatch(label, description) for label in LABELS):
            row["label"] = description
        else:
            raise FlowReportError(f"unparsed path row: {line!r}")
        path[part].append(row)

    for path in found:
        missing = [key for key in ("startpoint", "endpoint", "corner") if key not in path]
        if missing or path["slack"] is None or not path["arrival"] or not path["required"]:
            raise FlowReportError(f"incomplete path from {path.get('startpoint', '?')}")
    return found


def only_path(section, title):
    found = paths(section)
    if len(found) != 1:
        raise FlowReportError(f"section '{title}' holds {len(found)} paths, not one")
    return found[0]


def pin_row(rows, pin):
    for index, row in enumerate(rows):
        if row.get("pin") == pin:
            return index, row
    raise FlowReportError(f"no row for pin {pin}")


def clock_pin_arrival(path):
    """Clock arrival at the clock pin of the launching flop."""
    return pin_row(path["arrival"], f"{path['startpoint']}/CLK")[1]["time"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst_slacks(found):
    setup = min(min(slack_table(need(found, f"slack max {corner}")).values()) for corner in CORNERS)
    hold = min(min(slack_table(need(found, f"slack min {corner}")).values()) for corner in CORNERS)
    return setup, hold


def need(found, title):
    if title not in found:
        raise FlowReportError(f"section '{title}' is missing")
    return found[title]


def pair_skew(found, step, corner):
    """Clock skew between the decision flop of one step and its decided flag, in ns."""
    arrivals = []
    for flop in ("bit_flop", "flag_flop"):
        title = f"pair {step} {flop} {corner}"
        path = only_path(need(found, title), title)
        expected = f"decision_bit[{step}].switched.{flop}"
        if path["startpoint"] != expected or path["corner"] != corner:
            raise FlowReportError(f"section '{title}' starts at {path['startpoint']} ({path['corner']})")
        arrivals.append(clock_pin_arrival(path))
    return abs(arrivals[0] - arrivals[1])


def decided_skew(found):
    """Largest clock skew between a decision flop and its decided flag, in ns."""
    return max(pair_skew(found, step, corner) for corner in CORNERS for step in range(STEPS))


def flop_output_arrival(path):
    """Arrival at the Q or Q_N pin of the launching flop."""
    for row in path["arrival"]:
        if row.get("pin") in (f"{path['startpoint']}/Q", f"{path['startpoint']}/Q_N"):
            return row["time"]
    raise FlowReportError(f"no Q or Q_N row for {path['startpoint']}")


def levels_of(step):
    names = [f"p_a[{9 - step}]", f"n_a[{9 - step}]"]
    if step < STEPS - 1:
        names += [f"p_b[{8 - step}]", f"n_b[{8 - step}]"]
    return names


def flag_lead(found, step, corner, level):
    """How far the flag's output leads the decision's at one level gate, in ns.

    Positive is the hazard's direction: the flag switches the level while the
    decision still holds the previous conversion's value.
    """
    arrivals = {}
    for flop in ("bit_flop", "flag_flop"):
        title = f"level {step} {flop} {corner} {level}"
        path = only_path(need(found, title), title)
        expected = f"decision_bit[{step}].switched.{flop}"
        if path["startpoint"] != expected or path["endpoint"] != level or path["corner"] != corner:
            raise FlowReportError(f"section '{title}' holds {path['startpoint']} to {path['endpoint']}")
        arrivals[flop] = flop_output_arrival(path)
    return arrivals["bit_flop"] - arrivals["flag_flop"]


def largest_flag_lead(found):
    return max(flag_lead(found, step, corner, level)
               for corner in CORNERS for step in range(STEPS) for level in levels_of(step))


def launch(path):
    """Clock arrival, clock-to-output, level gate and pin arrival of one DAC level."""
    rows = path["arrival"]
    index, clock = pin_row(rows, f"{path['startpoint']}/CLK")
    after = [row for row in rows[index + 1:] if "pin" in row]
    if not after or not after[0]["pin"].startswith(path["startpoint"] + "/"):
        raise FlowReportError(f"no flop output after {path['startpoint']}/CLK")
    output = after[0]
    gates = [row for row in after[1:] if row["cell"] != "out"]
    ends = [row for row in after[1:] if row["cell"] == "out"]
    if len(ends) != 1 or after[-1]["cell"] != "out":
        raise FlowReportError(f"path from {path['startpoint']} does not end on a pin")
    if len(gates) != 1:
        raise FlowReportError(f"{path['endpoint']} is {len(gates)} gates after its flop, not one")
    return {
        "clock": clock["time"],
        "clock_to_q": output["delay"],
        "gate": ends[0]["time"] - output["time"],
        "level": ends[0]["time"],
    }


def plain_output(path):
    """Clock arrival and clock-to-output of a flop that drives a pin directly."""
    clock = clock_pin_arrival(path)
    ends = [row for row in path["arrival"] if row.get("cell") == "out"]
    if len(ends) != 1:
        raise FlowReportError(f"path to {path['endpoint']} does not end on a pin")
    return clock, ends[0]["time"] - clock


def cmp_timing(path):
    """Capture latency, setup and wire of one decision flop fed by cmp."""
    _, port = pin_row(path["arrival"], "cmp")
    pin = path["arrival"][-1]
    if pin.get("pin") != f"{path['endpoint']}/D":
        raise FlowReportError(f"cmp path ends at {pin.get('pin')}, not a D pin")
    edges = [row for row in path["required"] if re.fullmatch(r"clock \S+ \(rise edge\)", row.get("label", ""))]
    setups = [row for row in path["required"] if row.get("label") == "library setup time"]
    if len(edges) != 1 or len(setups) != 1:
        raise FlowReportError(f"cmp path to {path['endpoint']} lacks its capture edge or setup")
    _, clock = pin_row(path["required"], f"{path['endpoint']}/CLK")
    return {
        "capture": clock["time"] - edges[0]["time"],
        "setup": -setups[0]["delay"],
        "wire": pin["time"] - port["time"],
    }


def first_deadline(timings):
    """The decision flop whose capture, less setup and wire, comes first."""
    return min(timings, key=lambda item: item["capture"] - item["setup"] - item["wire"])


NET_CAP  = re.compile(r"^\s*(Pin|Wire) capacitance: ([0-9.]+)-([0-9.]+)\s*$")
NET_LOAD = re.compile(r"^\s*\S+/D input \((sg13g2_\w+)\)")


def cmp_net(lines):
    """Largest pin and wire capacitance of the routed cmp net (pF), and its D-pin cells."""
    caps = {}
    cells = []
    for line in lines:
        match = NET_CAP.match(line)
        if match:
            caps[match[1].lower()] = max(float(match[2]), float(match[3]))
        match = NET_LOAD.match(line)
        if match:
            cells.append(match[1])
    if set(caps) != {"pin", "wire"}:
        raise FlowReportError("cmp net section lacks its pin or wire capacitance")
    if len(cells) != CMP_FLOPS:
        raise FlowReportError(f"cmp net drives {len(cells)} D pins, not {CMP_FLOPS}")
    return caps["pin"], caps["wire"], cells


def delays(found):
    """The slow-corner delay table, in ns and fF."""
    table = {}

    launches = []
    for level in dac_levels():
        title = f"launch {level}"
        path = only_path(need(found, title), title)
        if path["endpoint"] != level or path["corner"] != "slow":
            raise FlowReportError(f"section '{title}' ends at {path['endpoint']} ({path['corner']})")
        launches.append(launch(path))

    plain = []
    for output in PLAIN:
        title = f"output {output}"
        path = only_path(need(found, title), title)
        if path["endpoint"] != output or path["corner"] != "slow":
            raise FlowReportError(f"section '{title}' ends at {path['endpoint']} ({path['corner']})")
        plain.append(plain_output(path))

    captures = paths(need(found, "cmp"))
    if len(captures) != CMP_FLOPS or {path["corner"] for path in captures} != {"slow"}:
        raise FlowReportError(f"cmp section holds {len(captures)} slow paths, not {CMP_FLOPS}")
    latest = first_deadline([cmp_timing(path) for path in captures])

    table["clock_tree_ns"] = max(clock for clock, _ in plain)
    table["clock_to_output_ns"] = max(out for _, out in plain)
    table["gated_tree_ns"] = max(item["clock"] for item in launches)
    table["level_clock_to_q_ns"] = max(item["clock_to_q"] for item in launches)
    table["level_gate_ns"] = max(item["gate"] for item in launches)
    table["dac_launch_ns"] = max(item["level"] for item in launches)
    table["cmp_capture_ns"] = latest["capture"]
    table["cmp_setup_ns"] = latest["setup"]
    table["cmp_wire_ns"] = latest["wire"]
    pins, wire, cells = cmp_net(need(found, "cmp net"))
    table["cmp_pins_ff"] = 1e3 * pins
    table["cmp_route_ff"] = 1e3 * wire
    table["cmp_plain_flops"] = cells.count("sg13g2_dfrbpq_1")
    return table


def metric(path, key):
    if not path.is_file():
        raise FlowReportError(f"{path}: no such metrics file")
    try:
        value = json.loads(path.read_text())[key]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowReportError(f"{path}: no {key} ({error})") from None
    if not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: {key} is {value!r}")
    return value


def read(work=FLOW_WORK):
    """Every figure of a finished flow run in the folder work."""
    work = Path(work)
    report = work / TIMING
    if not report.is_file():
        raise FlowReportError(f"{report}: no such report")
    found = sections(report.read_text())
    setup, hold = worst_slacks(found)
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(metric(work / ROUTE, "detailedroute__route__drc_errors")),
        "decided_skew_ps": 1e3 * decided_skew(found),
        "flag_lead_ps": 1e3 * largest_flag_lead(found),
        "cell_count": int(metric(work / FINAL, "finish__design__instance__count__stdcell")),
    }
    figures.update(delays(found))
    return figures


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------
TABLE_ROWS = (
    ("clock_tree_ns",       "clock pin to the plain flops"),
    ("clock_to_output_ns",  "plain flop to track, pre_en, data and valid"),
    ("gated_tree_ns",       "clock pin to the decision and flag flops, clock gate included"),
    ("level_clock_to_q_ns", "decision or flag flop to its level gate"),
    ("level_gate_ns",       "level gate to the DAC level pin"),
    ("dac_launch_ns",       "clock pin to the latest DAC level"),
    ("cmp_capture_ns",      "clock pin to the decision flop that needs cmp first"),
    ("cmp_setup_ns",        "setup of that flop"),
    ("cmp_wire_ns",         "cmp pin to that flop"),
    ("cmp_pins_ff",         "D pins on the routed cmp net"),
    ("cmp_route_ff",        "wire of the routed cmp net"),
    ("cmp_plain_flops",     "D pins of sg13g2_dfrbpq_1 among them, the rest sg13g2_dfrbp_1"),
)


# ------------------------------------------------------------------------------
# Comparator arrival
# ------------------------------------------------------------------------------
ARRIVAL = re.compile(r"^cmp_arrival_ns\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def arrival_from_logs(paths):
    """Latest cmp arrival after the falling clock edge over comparator bench logs."""
    values = []
    for path in paths:
        text = Path(path).read_text()
        found = ARRIVAL.findall(text)
        if len(found) != 1:
            raise FlowReportError(f"{path}: {len(found)} cmp_arrival_ns lines, not one")
        value = float(found[0])
        if not 0 < value < 3:
            raise FlowReportError(f"{path}: cmp_arrival_ns {value} outside 0 to 3 ns")
        values.append(value)
    if not values:
        raise FlowReportError("no comparator bench log given")
    return max(values)


def arrival_text(arrival, source):
    return "\n".join([
        "",
        "# Latest cmp arrival after the falling edge at the controller's clock pin,",
        "# strobe chain and loaded comparator at 1 mV, which the flow constrains cmp",
        "# to. Written by wics/flowreport.py --arrival from the comparator bench at",
        f"# {source}.",
        "[comparator]",
        f"cmp_arrival_ns       = {arrival:.3f}",
    ]) + "\n"


def kept_arrival(path):
    """The [comparator] section of an existing table, as text."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    start = text.find("\n# Latest cmp arrival")
    if start < 0 or "[comparator]" not in text[start:]:
        raise FlowReportError(f"{path} has no [comparator] section; write it with --arrival first")
    return text[start:]


def table_text(table):
    lines = [
        "# " + "=" * 78,
        "# delays.toml",
        "# Controller delays from the flow's slow corner",
        "# " + "=" * 78,
        "# Generated by wics/flowreport.py from the slow-corner report of the",
        "# controller's flow (flow/report.tcl); run make delays to renew it.",
        "# Slow Liberty (1.08 V, 125 C), 5 % late derate, routed and extracted.",
        "",
        "[slow]",
    ]
    for key, about in TABLE_ROWS:
        value = table[key]
        text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
        lines.append(f"{key:<20} = {text:<6}   # {about}")
    return "\n".join(lines) + "\n"


def main():
    """Renew the slow section from the flow, or with --arrival the comparator section from bench logs."""
    args = sys.argv[1:]
    try:
        if len(args) >= 4 and args[1] == "--arrival":
            path, source, logs = args[0], args[2], args[3:]
            text = Path(path).read_text()
            start = text.find("\n# Latest cmp arrival")
            head = text if start < 0 else text[:start]
            Path(path).write_text(head + arrival_text(arrival_from_logs(logs), source))
        elif len(args) == 1:
            kept = kept_arrival(args[0])
            table = delays(sections((FLOW_WORK / TIMING).read_text()))
            Path(args[0]).write_text(table_text(table) + kept)
        else:
            sys.exit("usage: python3 -m wics.flowreport DELAY_TABLE [--arrival SOURCE BENCH_LOG...]")
    except (OSError, FlowReportError) as error:
        sys.exit(f"flowreport: {error}")


if __name__ == "__main__":
    main()
