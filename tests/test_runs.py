# ---------------------------------------------------------------
# test_runs.py  crossing and mismatch tables, failures included
# ---------------------------------------------------------------

from benches.runs import crossings, hold, read_run


def write_log(folder, text, name="run.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


# ---------------------------------------------------------------
# one run
# ---------------------------------------------------------------

def test_deck_figures_with_padding(tmp_path):
    folder = write_log(tmp_path / "ss_bcs", "settle_10us         =  7.8e-06\nstart_us = 0\ncpu_s = 8.4\n")
    figures, status = read_run(folder, "startup")
    assert status == "ok"
    assert figures == {"settle_10us": 7.8e-06, "start_us": 0.0, "cpu_s": 8.4}


def test_missing_figure_fails(tmp_path):
    folder = write_log(tmp_path / "ss_bcs", "settle_10us = -1\ncpu_s = 8.4\n")
    assert read_run(folder, "startup")[1] == "failed: no start_us"


def test_traceback_fails_though_figures_printed(tmp_path):
    text = "thd_pct = 7.4\nh2_pct = 7.1\nh3_pct = 1\nvce_max_v = 1.04\nTraceback (most recent call last):\n"
    folder = write_log(tmp_path / "typ", text, "command.log")
    assert read_run(folder, "thd")[1].startswith("failed: Traceback")


def test_ngspice_error_fails(tmp_path):
    text = "start_us = 0\nWarning from checkvalid: vector x is not available or has zero length.\n"
    folder = write_log(tmp_path / "typ", text)
    assert read_run(folder, "startup")[1].startswith("failed: Warning")


# ---------------------------------------------------------------
# tables
# ---------------------------------------------------------------

def test_crossings_counts_missing_and_crashed_runs(tmp_path, capsys):
    write_log(tmp_path / "startup/spec/startup/fast_3v0", "start_us = 0\ncpu_s = 7\n")
    write_log(tmp_path / "thd/spec/thd/fast_3v0_ipeak_2e-05", "", "command.log")
    failed = crossings(tmp_path, ["fast_3v0", "ss_bcs"], ["startup", "thd"])
    printed = capsys.readouterr().out
    assert failed == 3
    assert "fast_3v0_ipeak_2e-05" in printed
    assert "failed: no run" in printed
    assert "1 of 4 runs printed their figures" in printed


def test_hold_spread_over_samples_alone(tmp_path, capsys):
    runs = tmp_path / "spec/hold"
    write_log(runs / "typ", "f0_error_pct = 9\nq_error_pct = 9\n", "command.log")
    write_log(runs / "typ_sample_10001", "f0_error_pct = 1\nq_error_pct = 10\n", "command.log")
    write_log(runs / "typ_sample_10002", "f0_error_pct = 3\nq_error_pct = 20\n", "command.log")
    write_log(runs / "typ_sample_10003", "f0_error_pct = 2\n", "command.log")
    failed = hold(tmp_path)
    printed = capsys.readouterr().out
    assert failed == 1
    assert "f0_error_pct: 2 samples, mean 2.000, sigma 1.414, least 1.000, greatest 3.000" in printed
    assert "failed: no q_error_pct" in printed


def test_hold_without_runs_fails(tmp_path, capsys):
    assert hold(tmp_path) == 1
    assert "failed: no run" in capsys.readouterr().out
