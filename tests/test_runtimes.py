# ==============================================================================
# test_runtimes.py
# CPU time read from bench run logs
# ==============================================================================
import os

import pytest

from wics import runtimes

LOG = """Circuit: * run at tt, 1.2 v, 27 c
No. of Data Rows : 31291
binary raw file "dac.raw"
(ngspice) 13250 75
Note: Simulation executed from .control section
"""


def make_run(folder, bench, run, log):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* deck\n")
    if log is not None:
        (path / "run.log").write_text(log)


def test_cpu_is_user_plus_system():
    assert runtimes.cpu_seconds(LOG, ticks_per_second=100) == pytest.approx(133.25)
    assert runtimes.cpu_seconds(LOG, ticks_per_second=1000) == pytest.approx(13.325)


def test_last_cpu_line_counts():
    text = LOG + "(ngspice) 20000 100\n"
    assert runtimes.cpu_seconds(text, ticks_per_second=100) == pytest.approx(201.0)


@pytest.mark.parametrize("text", ["", "(ngspice)\n", "(ngspice) 12 x\n", "cut: /proc/1/stat: no such file\n"])
def test_missing_or_garbled_cpu_line_is_unread(text):
    assert runtimes.cpu_seconds(text, ticks_per_second=100) is None


def test_report_marks_unread_runs_and_budget(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    make_run(tmp_path, "dac", "tt", f"(ngspice) {400 * ticks} 0\n")
    make_run(tmp_path, "sampler", "tt", f"(ngspice) {100 * ticks} {20 * ticks}\n")
    make_run(tmp_path, "comparator", "tt", "no cpu line\n")
    make_run(tmp_path, "channel", "tt", None)
    rows = runtimes.runs(tmp_path)
    assert [(bench, cpu) for bench, _, _, cpu in rows] == [
        ("channel", None), ("comparator", None), ("dac", pytest.approx(400.0)), ("sampler", pytest.approx(120.0))]
    lines = runtimes.report(rows)
    dac = next(line for line in lines if line.startswith("dac"))
    sampler = next(line for line in lines if line.startswith("sampler"))
    comparator = next(line for line in lines if line.startswith("comparator"))
    assert "over budget" in dac and "over budget" not in sampler
    assert comparator.split()[3:5] == ["not", "read"]
    assert any("CPU total of 2 runs: 520.0 s" in line for line in lines)
    assert any("not read for 2 of 4 runs" in line for line in lines)


def write_config(folder, name, benches):
    (folder / "signoff").mkdir(exist_ok=True)
    text = "".join(f'[[bench]]\nname = "{bench}"\nminutes = {minutes}\n\n' for bench, minutes in benches)
    (folder / "signoff" / f"{name}.toml").write_text(text)


def test_main_reports_each_folder_and_fails_on_an_empty_one(tmp_path, monkeypatch, capsys):
    ticks = os.sysconf("SC_CLK_TCK")
    make_run(tmp_path / "build" / "wics", "dac", "tt", f"(ngspice) {100 * ticks} 0\n")
    make_run(tmp_path / "build" / "comparator", "comparator", "tt", f"(ngspice) {3 * ticks} 0\n")
    write_config(tmp_path, "wics", [("dac", 10)])
    write_config(tmp_path, "comparator", [("comparator", 2)])
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("sys.argv", ["runtimes", "build/wics", "build/comparator"])
    runtimes.main()
    out = capsys.readouterr().out
    assert "CPU total of the bench runs above: 103.0 s" in out
    monkeypatch.setattr("sys.argv", ["runtimes", "build/missing"])
    with pytest.raises(SystemExit):
        runtimes.main()


def test_main_fails_without_the_time_outs(tmp_path, monkeypatch):
    ticks = os.sysconf("SC_CLK_TCK")
    make_run(tmp_path / "build" / "wics", "dac", "tt", f"(ngspice) {100 * ticks} 0\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("sys.argv", ["runtimes", "build/wics"])
    with pytest.raises(SystemExit):
        runtimes.main()
    write_config(tmp_path, "wics", [])
    with pytest.raises(SystemExit):
        runtimes.main()


def test_time_outs_read_in_seconds(tmp_path):
    write_config(tmp_path, "wics", [("dac", 10), ("sampler", 20)])
    assert runtimes.time_outs(tmp_path / "signoff" / "wics.toml") == {"dac": 600.0, "sampler": 1200.0}


def test_run_over_a_third_of_its_time_out_is_marked():
    rows = [("dac", "tt", 150.0, 199.0), ("dac", "ss_cold", 201.0, 150.0), ("sampler", "tt", 10.0, 401.0),
            ("model", "tt", 5.0, 4.0)]
    lines = runtimes.report(rows, {"dac": 600.0, "sampler": 1200.0})
    by_run = {(line.split()[0], line.split()[1]): line for line in lines[1:len(rows) + 1]}
    assert "over a third" not in by_run[("dac", "tt")]
    assert "over a third" in by_run[("dac", "ss_cold")]
    assert "over a third" in by_run[("sampler", "tt")]
    assert "over a third" not in by_run[("model", "tt")]
    assert by_run[("dac", "tt")].split()[5] == "200"


def test_command_and_post_totals_count(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    make_run(tmp_path, "channel", "tt", f"(ngspice) {300 * ticks} 0\n")
    (tmp_path / "spec" / "channel" / "tt" / "post.log").write_text("fit_error_lsb = 0.5\ncpu_total_s = 19.5\n")
    command = tmp_path / "spec" / "model" / "tt_sample_1"
    command.mkdir(parents=True)
    (command / "command.log.cmd").write_text("python3 -m wics.modelbench\n")
    (command / "command.log").write_text("sndr_db = 59.8\ncpu_total_s = 21.25\n")
    silent = tmp_path / "spec" / "flow" / "tt"
    silent.mkdir(parents=True)
    (silent / "command.log").write_text("setup_slack_ns = 0.3\n")
    rows = {(bench, run): cpu for bench, run, _, cpu in runtimes.runs(tmp_path)}
    assert rows[("channel", "tt")] == pytest.approx(319.5)
    assert rows[("model", "tt_sample_1")] == pytest.approx(21.25)
    assert rows[("flow", "tt")] is None


def test_total_line_read_last():
    assert runtimes.total_seconds("cpu_total_s = 1.5\ncpu_total_s = 2.5\n") == pytest.approx(2.5)
    assert runtimes.total_seconds("cpu_total_s = x\n") is None
