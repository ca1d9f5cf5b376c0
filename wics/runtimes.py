# ==============================================================================
# runtimes.py
# Wall time of each bench run of a sign-off
# ==============================================================================
import glob
import os
import sys


def runs(folder):
    """(bench, run, seconds) for every run folder below folder/spec."""
    rows = []
    for deck in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "run.sp"))):
        run_folder = os.path.dirname(deck)
        log = os.path.join(run_folder, "run.log")
        if not os.path.isfile(log):
            rows.append((os.path.basename(os.path.dirname(run_folder)), os.path.basename(run_folder), None))
            continue
        seconds = os.path.getmtime(log) - os.path.getmtime(deck)
        rows.append((os.path.basename(os.path.dirname(run_folder)), os.path.basename(run_folder), seconds))
    return rows


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wics"
    rows = runs(folder)
    if not rows:
        sys.exit(f"runtimes: no bench runs below {folder}")
    print(f"{'bench':<20} {'run':<20} {'wall s':>8}")
    for bench, run, seconds in rows:
        shown = "no log" if seconds is None else f"{seconds:8.1f}"
        print(f"{bench:<20} {run:<20} {shown:>8}")


if __name__ == "__main__":
    main()
