# ---------------------------------------------------------------
# test_runs.py  crossing and mismatch tables, failures included
# ---------------------------------------------------------------

from benches.runs import crossings, hold, read_run, samples, sweep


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


def trim_log(f0_code, q_code):
    return (f"f0_code = {f0_code}\nq_code = {q_code}\nf0_error_pct = 0.1\nq_error_pct = 1\n"
            f"f0_railed = 0\nq_railed = 0\n")


def test_trim_range_counts_a_code_near_its_end(tmp_path, capsys):
    runs = tmp_path / "spec/trim"
    for number, (f0_code, q_code) in enumerate([(30, 1), (34, 3), (32, 5)], 1):
        write_log(runs / f"slow_sample_{10000 + number}", trim_log(f0_code, q_code), "command.log")
    failed = samples("trim", tmp_path)
    printed = capsys.readouterr().out
    assert failed == 1                      # QCODE 3 +- 3 x 2 reaches below 2
    assert "0 to 63: inside with 2 to spare" in printed
    assert "0 to 15: OUTSIDE with 2 to spare" in printed


def test_thd_samples_group_each_amplitude(tmp_path, capsys):
    runs = tmp_path / "spec/thd"
    text = ("f0_code = 26\nq_code = 7\ngain = 2\nthd_pct = {0}\nh2_pct = 0.5\nh3_pct = 0.5\nvce_max_v = 1\n"
            "vce_min_v = 0.4\nsink_vce_margin_v = 0.02\n")
    for number, value in enumerate([0.8, 1.2], 1):
        write_log(runs / f"typ_ipeak_2e-05_sample_{10000 + number}", text.format(value), "command.log")
    write_log(runs / "typ_ipeak_4e-05_sample_10001", text.format(0.9), "command.log")
    assert samples("thd", tmp_path) == 0
    printed = capsys.readouterr().out
    spread = {tuple(line.split()[:2]): line.split()[2:] for line in printed.splitlines()}
    assert spread["typ_ipeak_2e-05", "thd_pct"][:2] == ["2", "1.00"]
    assert spread["typ_ipeak_4e-05", "thd_pct"][0] == "1"


def test_sweep_record_keeps_failed_runs(tmp_path, capsys):
    runs = tmp_path / "spec/sweep"
    write_log(runs / "typ_freq_1950000.0_ipeak_2e-05",
              "tone_mhz = 1.95\ngain = 2.65\nsmall_signal_gain = 1.67\ngain_change_pct = 58\n"
              "f0_code = 26\nq_code = 7\n", "command.log")
    write_log(runs / "typ_freq_1900000.0_ipeak_2e-05", "Traceback (most recent call last):\n", "command.log")
    record = tmp_path / "sweep.csv"
    assert sweep(tmp_path, record) == 1
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/runs.py")
    assert lines[3].startswith("20.0,1.95,2.65,1.67,58.0,26.0,7.0,ok")
    assert lines[4].startswith("20.0,-,-,-,-,-,-,failed: Traceback")
