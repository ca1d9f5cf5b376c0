# ==============================================================================
# runtimes.py
# Wall and CPU time of each bench run of a sign-off
# ==============================================================================
import glob
import os
import re
import sys
import tomllib

# A deck prints its own CPU time as the last lines of its control section:
#   shell cut -d " " -f "2,14,15" /proc/$$/stat
# which ngspice expands to its own process and cut shows as "(ngspice) U S",
# user and system time in clock ticks.
CPU_LINE = re.compile(r"^\(ngspice\) (\d+) (\d+)\s*$", re.MULTILINE)

# A command bench, and a post step that runs simulations of its own, prints
# the CPU seconds of itself and its children as cpu_total_s.
TOTAL_LINE = re.compile(r"^cpu_total_s = ([0-9.]+)\s*$", re.MULTILINE)

# CPU budget of one run, in seconds
BUDGET_S = {
    "channel":           660,
    "dac":               360,
    "dac_coarse":        360,
    "sampler":           420,
    "comparator":        18,
    "preamp_noise":      18,
    "comparator_offset": 18,
    "coarse_comparator": 30,
    "coarse_offset":     12,
    "switch":            18,
    "model":             72,
    "controller":        60,
    "flow":              480,
}


# A run may take at most this share of its bench's time-out, because CI
# machines differ by about two to one in speed.
TIME_OUT_SHARE = 1 / 3


def time_outs(config):
    """Time-out of each bench of a sign-off configuration, in seconds."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    found = {bench["name"]: 60.0 * bench["minutes"] for bench in benches if "minutes" in bench}
    if not found:
        raise ValueError(f"{config} gives no bench a time-out")
    return found


def cpu_seconds(log_text, ticks_per_second=None):
    """CPU time that the run log reports, or None when it reports none."""
    found = CPU_LINE.findall(log_text)
    if not found:
        return None
    ticks = ticks_per_second or os.sysconf("SC_CLK_TCK")
    user, system = found[-1]
    return (int(user) + int(system)) / ticks


def total_seconds(log_text):
    """cpu_total_s of a command or post log, or None when it prints none."""
    found = TOTAL_LINE.findall(log_text)
    return float(found[-1]) if found else None


def read(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def runs(folder):
    """(bench, run, wall seconds, CPU seconds) for every run folder below folder/spec.

    A deck's time is its ngspice run plus the cpu_total_s of its post step,
    when it has one that prints it. A time that cannot be read is None.
    """
    rows = []
    for run_folder in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", ""))):
        run_folder = run_folder.rstrip(os.sep)
        bench = os.path.basename(os.path.dirname(run_folder))
        run = os.path.basename(run_folder)
        deck = os.path.join(run_folder, "run.sp")
        command = os.path.join(run_folder, "command.log")
        if os.path.isfile(deck):
            log = os.path.join(run_folder, "run.log")
            if not os.path.isfile(log):
                rows.append((bench, run, None, None))
                continue
            cpu = cpu_seconds(read(log))
            post = os.path.join(run_folder, "post.log")
            if cpu is not None and os.path.isfile(post):
                extra = total_seconds(read(post))
                cpu = cpu + extra if extra is not None else cpu
            rows.append((bench, run, os.path.getmtime(log) - os.path.getmtime(deck), cpu))
        elif os.path.isfile(command):
            start = os.path.join(run_folder, "command.log.cmd")
            wall = os.path.getmtime(command) - os.path.getmtime(start) if os.path.isfile(start) else None
            rows.append((bench, run, wall, total_seconds(read(command))))
    return rows


def report(rows, limits=None):
    """Table of the runs, their budgets and the CPU total, as lines.

    limits: time-out of each bench in seconds; a run whose wall or CPU time
    passes a third of it is marked.
    """
    limits = limits or {}
    lines = [f"{'bench':<20} {'run':<28} {'wall s':>8} {'CPU s':>9} {'budget s':>9} {'limit s':>8}"]
    unread = 0
    total = 0.0
    for bench, run, wall, cpu in rows:
        shown_wall = "no log" if wall is None else f"{wall:.1f}"
        if cpu is None:
            unread += 1
            shown_cpu = "not read"
        else:
            total += cpu
            shown_cpu = f"{cpu:.1f}"
        budget = BUDGET_S.get(bench)
        mark = ""
        if budget is not None and cpu is not None and cpu > budget:
            mark = "  over budget"
        shown_budget = "" if budget is None else f"{budget}"
        limit = limits.get(bench)
        shown_limit = ""
        if limit is not None:
            limit *= TIME_OUT_SHARE
            shown_limit = f"{limit:.0f}"
            if max(wall or 0.0, cpu or 0.0) > limit:
                mark += "  over a third of its time-out"
        lines.append(f"{bench:<20} {run:<28} {shown_wall:>8} {shown_cpu:>9} {shown_budget:>9} {shown_limit:>8}{mark}")
    lines.append(f"CPU total of {len(rows) - unread} runs: {total:.1f} s ({total / 60:.1f} min)")
    if unread:
        lines.append(f"CPU time not read for {unread} of {len(rows)} runs; the total leaves them out")
    return lines


def config_of(folder):
    """Sign-off configuration of a run folder: signoff/NAME.toml for build/signoff/NAME."""
    return os.path.join("signoff", os.path.basename(os.path.normpath(folder)) + ".toml")


def main():
    folders = sys.argv[1:] or ["build/signoff/wics"]
    total = 0.0
    for folder in folders:
        rows = runs(folder)
        if not rows:
            sys.exit(f"runtimes: no bench runs below {folder}")
        try:
            limits = time_outs(config_of(folder))
        except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"runtimes: time-outs of {folder} not read: {error}")
        print(f"---- {folder} ----")
        print("\n".join(report(rows, limits)))
        total += sum(cpu for _, _, _, cpu in rows if cpu is not None)
    if len(folders) > 1:
        print(f"CPU total of the bench runs above: {total:.1f} s ({total / 60:.1f} min)")


if __name__ == "__main__":
    main()
