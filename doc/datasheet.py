# ---------------------------------------------------------------
# datasheet.py  writes doc/datasheet.md and its plots
# ---------------------------------------------------------------
"""python3 doc/datasheet.py

Gathers the figures of the last `signoff run` of both configurations
(build/signoff/ifband and build/signoff/ifband_core), the model's records
in doc/records/ and the core's layout plot into doc/datasheet.md, and
draws doc/datasheet_*.png. Any missing or unreadable input stops it."""

import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RUNS = {"ifband": ROOT / "build/signoff/ifband", "ifband_core": ROOT / "build/signoff/ifband_core"}
CONFIGS = {"ifband": ["signoff/ifband.limits.toml", "signoff/ifband.toml"],
           "ifband_core": ["signoff/ifband_core.limits.toml", "signoff/ifband_core.toml"]}
CORNERS = ["typ", "slow", "fast"]
CORNER_TEXT = {"typ": "typical (tt, 3.3 V, 27 C)", "slow": "slow (ss and wcs, 3.0 V, -40 C)",
               "fast": "fast (ff and bcs, 3.6 V, 85 C)"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class DatasheetError(RuntimeError):
    pass


# ---------------------------------------------------------------
# inputs
# ---------------------------------------------------------------

def need(path):
    if not path.is_file():
        raise DatasheetError(f"missing {path.relative_to(ROOT)}: run `make test` (and `make model-records`) first")
    return path


def verdict(config):
    log = RUNS[config] / "report.json"
    text = need(log).read_text()
    found = re.search(r'"verdict"\s*:\s*"([A-Z]+)', text)
    if not found:
        raise DatasheetError(f"{log.relative_to(ROOT)}: no verdict")
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return found.group(1), stamp.strftime("%Y-%m-%d %H:%M UTC")


def run_figure(config, name):
    """One figure of a configuration's report.json, as signoff measured it."""
    log = RUNS[config] / "report.json"
    try:
        value = json.loads(need(log).read_text())["figures"][name]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{log.relative_to(ROOT)}: no figure {name}") from None
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise DatasheetError(f"{log.relative_to(ROOT)}: figure {name} is {value!r}")
    return float(value)


def rows_of(config):
    """Every [[spec]] row of a configuration's files, in order."""
    rows = []
    for name in CONFIGS[config]:
        with open(ROOT / name, "rb") as file:
            rows += tomllib.load(file).get("spec", [])
    return rows


def values_of(config):
    """Row name to [(where, value)] from spec/values.csv."""
    values = {}
    with open(need(RUNS[config] / "spec/values.csv"), newline="") as file:
        for line in csv.DictReader(file):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, ValueError):
                raise DatasheetError(f"{config} values.csv: unreadable line {line}") from None
    return values


def table_of(config):
    """about text to the columns of spec/table.md."""
    table = {}
    for line in need(RUNS[config] / "spec/table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{config} table.md: unreadable line {line!r}")
        table[cells[0]] = dict(zip(["limit", "worst", "unit", "where", "least", "greatest", "status"],
                                   cells[1:]))
    return table


def figures(log):
    """name = value lines of a run's log."""
    return {name: float(value) for name, value in FIGURE.findall(need(log).read_text(errors="replace"))
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def run_folders(bench):
    return sorted(path for path in (RUNS["ifband"] / "spec" / bench).glob("*") if path.is_dir())


def wave(path, columns):
    data = np.loadtxt(need(path), ndmin=2)
    if data.shape[1] < columns or not np.isfinite(data).all():
        raise DatasheetError(f"{path.relative_to(ROOT)}: {data.shape[1]} columns or non-finite values")
    return data


def record(name):
    path = need(DOC / "records" / f"{name}.csv")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    return comments, list(csv.DictReader(body))


def git_head():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


# ---------------------------------------------------------------
# rows
# ---------------------------------------------------------------

def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def row_table(config, run_text):
    table, values = table_of(config), values_of(config)
    lines = []
    for row in rows_of(config):
        entry = table.get(row["about"])
        if entry is None:
            raise DatasheetError(f"{config}: row {row['name']} is not in table.md")
        worst = number(entry["worst"])
        margin = ""
        if worst is not None:
            least, greatest = number(entry["least"]), number(entry["greatest"])
            if "min" in row and "max" in row and None not in (least, greatest):
                margin = f"{min(row['max'] - greatest, least - row['min']):.4g}"
            elif "max" in row:
                margin = f"{row['max'] - worst:.4g}"
            elif "min" in row:
                margin = f"{worst - row['min']:.4g}"
        # the corners that the run gave values at, in the lock's order
        seen = {re.split(r"[ ,]", where)[0] for where, _ in values.get(row["name"], [])}
        corners = ", ".join(corner for corner in CORNERS if corner in seen) or "no values"
        samples = f"{row['samples']} samples" if "samples" in row else "nominal die"
        kind = "stretch" if row.get("stretch") else "binding"
        where = entry["where"] or corners
        count = len(values.get(row["name"], []))
        lines.append(f"| {row['name']} | {entry['limit']} {entry['unit']} | {entry['worst']} | {where} | "
                     f"{margin} | {run_text}, {corners}, {samples} ({count} values) | {kind}, {entry['status']} |")
    return lines


# ---------------------------------------------------------------
# plots
# ---------------------------------------------------------------

def plot_response(path):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        before = wave(RUNS["ifband"] / f"spec/model/{corner}/filter_ac.txt", 2)
        after = wave(RUNS["ifband"] / f"spec/hold/{corner}/held_27c_3.3v.txt", 2)
        axis.plot(before[:, 0] / 1e6, 20 * np.log10(np.abs(before[:, 1])), "--", color=COLOURS[corner],
                  label=f"{corner}, codes 26 and 7")
        axis.plot(after[:, 0] / 1e6, 20 * np.log10(np.abs(after[:, 1])), color=COLOURS[corner],
                  label=f"{corner}, trimmed")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|IOUT / IIN| (dB)")
    axis.set_xlim(1.0, 4.0)
    axis.set_ylim(-25, 10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_sweep(path):
    """Gain against tone at each amplitude, from the sweep record; returns
    the record's comments and its figures at 20 uA."""
    comments, rows = record("sweep_typ")
    good = [row for row in rows if row["status"] == "ok"]
    if len(good) != len(rows) or not good:
        raise DatasheetError(f"sweep_typ.csv: {len(rows) - len(good)} of {len(rows)} runs failed")
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    amplitudes = sorted({float(row["ipeak_ua"]) for row in good})
    for amplitude in amplitudes:
        points = sorted((float(row["tone_mhz"]), float(row["gain"])) for row in good
                        if float(row["ipeak_ua"]) == amplitude)
        axis.plot(*zip(*points), "o-", label=f"{amplitude:g} uA")
    small = sorted({(float(row["tone_mhz"]), float(row["small_signal_gain"])) for row in good
                    if float(row["ipeak_ua"]) == amplitudes[0]})
    axis.plot(*zip(*small), "k--", label="small signal (.ac)")
    axis.set_xlabel("tone (MHz)")
    axis.set_ylabel("|IOUT / IIN| at the tone")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    at_20 = {float(row["tone_mhz"]): row for row in good if float(row["ipeak_ua"]) == 20.0}
    if not at_20:
        raise DatasheetError("sweep_typ.csv: no tone at 20 uA")
    peak_tone = max(at_20, key=lambda tone: float(at_20[tone]["gain"]))
    return comments, at_20, peak_tone


def plot_thd(path, transistor_points):
    comments, rows = record("model_thd")
    amplitude = [float(row["amplitude_ua"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(amplitude, [float(row["thd_pct"]) for row in rows], "o-", label="model, THD")
    axis.plot(amplitude, [float(row["h3_pct"]) for row in rows], ".:", label="model, H3")
    if transistor_points:
        axis.plot(*zip(*transistor_points), "s", color="black", label="transistors (thd row, typ)")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("input peak amplitude at 2.000 MHz (uA)")
    axis.set_ylabel("distortion (%)")
    axis.set_yscale("log")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return comments


def plot_trim(path, samples):
    comments, rows = record("model_trim")
    good = [row for row in rows if not row["note"]]
    model_f0 = [100 * (float(row["f0_mhz"]) / 2.0 - 1) for row in good]
    model_q = [100 * (float(row["q"]) / 10.0 - 1) for row in good]
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 5.2))
    panels = [
        (axes[0][0], [int(row["f0_code"]) for row in good], [s["f0_code"] for s in samples], "F0CODE",
         np.arange(-0.5, 64.5, 1)),
        (axes[0][1], [int(row["q_code"]) for row in good], [s["q_code"] for s in samples], "QCODE",
         np.arange(-0.5, 16.5, 1)),
        (axes[1][0], model_f0, [100 * (s["f0_mhz"] / 2.0 - 1) for s in samples], "f0 after trim (% from 2 MHz)",
         np.linspace(-1.5, 1.5, 31)),
        (axes[1][1], model_q, [100 * (s["q"] / 10.0 - 1) for s in samples], "Q after trim (% from 10)",
         np.linspace(-10, 10, 41)),
    ]
    for axis, model, transistors, label, bins in panels:
        axis.hist(model, bins=bins, density=True, alpha=0.5, label=f"model, {len(model)} draws")
        axis.hist(transistors, bins=bins, density=True, histtype="step", color="black", linewidth=1.5,
                  label=f"transistors, {len(transistors)} samples")
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return comments, len(good), len(rows)


def plot_startup(path):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        data = wave(RUNS["ifband"] / f"spec/startup/{corner}/startup_10us.txt", 6)
        axis.plot(data[:, 0] * 1e6, -data[:, 3] * 1e6, color=COLOURS[corner], label=f"I_P, {corner}")
        axis.plot(data[:, 0] * 1e6, data[:, 5] * 1e6, ":", color=COLOURS[corner])
    axis.set_xlabel("time from the start of a 10 us supply ramp (us)")
    axis.set_ylabel("I_P (uA); dotted: design value")
    axis.set_xlim(0, 30)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------
# datasheet
# ---------------------------------------------------------------

def main():
    filter_verdict, filter_time = verdict("ifband")
    core_verdict, core_time = verdict("ifband_core")
    core_area = run_figure("ifband_core", "ifband_core.area_um2") / 1e6
    head = git_head()

    # per-corner figures of the command benches
    hold = {corner: figures(RUNS["ifband"] / f"spec/hold/{corner}/command.log") for corner in CORNERS}
    model = {corner: figures(RUNS["ifband"] / f"spec/model/{corner}/command.log") for corner in CORNERS}
    powerup = {corner: figures(RUNS["ifband"] / f"spec/powerup/{corner}/command.log") for corner in CORNERS}
    samples = [figures(folder / "command.log") for folder in run_folders("trim")]
    if len(samples) != 20:
        raise DatasheetError(f"{len(samples)} trim samples in the last run, 20 expected")
    thd_points = sorted((20.0 if row == "thd" else 40.0, value)
                        for row, entries in values_of("ifband").items() if row in ("thd", "thd_40ua")
                        for where, value in entries if where.startswith("typ"))

    plot_response(DOC / "datasheet_response.png")
    thd_comments = plot_thd(DOC / "datasheet_thd.png", thd_points)
    trim_comments, trim_good, trim_all = plot_trim(DOC / "datasheet_trim.png", samples)
    plot_startup(DOC / "datasheet_startup.png")
    sweep_comments, at_20, peak_tone = plot_sweep(DOC / "datasheet_sweep.png")
    change_tone = max(at_20, key=lambda tone: abs(float(at_20[tone]["gain_change_pct"])))
    off_peak = ", ".join(f"{float(at_20[tone]['gain']):.2f} against {float(at_20[tone]['small_signal_gain']):.2f} "
                         f"at {tone:.2f} MHz" for tone in (1.9, 2.1) if tone in at_20)
    spectrum_comments, spectrum = record("model_spectrum")

    filter_rows = row_table("ifband", "filter, extracted core")
    core_rows = row_table("ifband_core", "core alone, extracted")
    text = TEMPLATE.format(
        head=head, filter_verdict=filter_verdict, filter_time=filter_time, core_verdict=core_verdict,
        core_time=core_time, core_area=core_area, rows="\n".join(filter_rows + core_rows),
        codes="\n".join(
            f"| {corner} | {hold[corner]['f0_code']:.0f} | {hold[corner]['q_code']:.0f} | "
            f"{hold[corner]['f0_mhz']:.4f} | {hold[corner]['q']:.3f} | {hold[corner]['f0_error_pct']:.2f} | "
            f"{hold[corner]['q_error_pct']:.2f} |" for corner in CORNERS),
        model="\n".join(
            f"| {corner} | {model[corner]['model_f0_mhz']:.4f} | {model[corner]['transistor_f0_mhz']:.4f} | "
            f"{model[corner]['f0_error_pct']:.2f} | {model[corner]['model_q']:.2f} | "
            f"{model[corner]['transistor_q']:.2f} | {model[corner]['q_error_pct']:.2f} | "
            f"{model[corner]['c1_pf']:.2f} | {model[corner]['c2_pf']:.2f} | "
            f"{model[corner]['sum_phi_rad']:.4f} |" for corner in CORNERS),
        powerup="; ".join(f"{powerup[corner]['vce_max_10us_v']:.3f} V (10 us) and "
                          f"{powerup[corner]['vce_max_1us_v']:.3f} V (1 us) at {corner}" for corner in CORNERS),
        trim_codes=", ".join(f"{s['f0_code']:.0f}/{s['q_code']:.0f}" for s in samples),
        thd_record="; ".join(thd_comments), trim_record="; ".join(trim_comments),
        spectrum_record="; ".join(spectrum_comments), trim_good=trim_good, trim_all=trim_all,
        h3=float(spectrum[2]["level_dbc"]),
        sweep_record="; ".join(sweep_comments), off_peak=off_peak or "no tone at 1.90 or 2.10 MHz",
        peak_tone=peak_tone, peak_gain=float(at_20[peak_tone]["gain"]),
        change_tone=change_tone, max_change=float(at_20[change_tone]["gain_change_pct"]),
        thd_points=", ".join(f"{value:.2f} % at {amplitude:.0f} uA" for amplitude, value in thd_points))
    (DOC / "datasheet.md").write_text(text)
    write_readme_table(filter_rows + core_rows, head, filter_time)
    print(f"wrote doc/datasheet.md and five plots from the runs of {filter_time} and {core_time}")


README_START = "<!-- results table: written by doc/datasheet.py -->"
README_END = "<!-- end of results table -->"


def write_readme_table(rows, head, when):
    """The datasheet's table of rows into README section 3, between its markers."""
    readme = ROOT / "README.md"
    text = readme.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError("README.md: the results table's markers are missing or repeated")
    before, rest = text.split(README_START)
    _, after = rest.split(README_END)
    table = "\n".join([README_START, "",
                        f"From `make test` on commit {head} (filter run of {when}):", "",
                        "| Row | Limit | Worst | Where | Margin | Run | Kind, status |",
                        "|---|---|---|---|---|---|---|", *rows, "", README_END])
    readme.write_text(before + table + after)


TEMPLATE = """\
<!-- Generated by doc/datasheet.py (make datasheet); edit the generator, not this file. -->
# nickel-ifband datasheet

nickel-ifband is a hard macro in IHP SG13G2: the channel filter of a low-IF receiver. It is a current-mode, second-order, class-AB log-domain bandpass at 2.000 MHz with a Q of 10, built from npn13G2 arrays on grounded 10 pF cap_cmim capacitors. A PTAT reference sets every core current through two trim DACs, and each die is trimmed by a 6-bit f0 code and a 4-bit Q code.

Every figure below is from one run, named where it is given. The electrical figures are from `make test` on commit {head}: `signoff run signoff/ifband.toml` ended {filter_verdict} ({filter_time}) and `signoff run signoff/ifband_core.toml` ended {core_verdict} ({core_time}). In those runs the core is the extracted netlist of the drawn layout and every other block its schematic. Model figures are from the SystemVerilog model (model/ifband.sv) and say so.

## 1 Block diagram

The signal and bias paths are shown below.

```
 ifband_ptat --I_P--> ifband_dac_f0 --I_0--> ifband_dac_q
                      If1, If2, Iq            If3, If4
                           |                     |
 IIN --> ifband_splitter --u_L,u_R--> ifband_core --y_L,y_R--> ifband_mirror --> IOUT
                                          ^                            
                                          +-- ifband_servo (output DC) 
```

## 2 Pins

The macro's pins are listed below. The levels and impedances are from `signoff sim signoff/ifband.toml ports --corner typ,slow,fast` (benches/ports.sp, nominal codes, IIN's resistance as the real part of its impedance at 100 kHz, IOUT's capacitance and parallel resistance from the imaginary and real parts of its admittance at 100 kHz) on commit a480e71 with the extracted core, run on 2026-12-24; the ports bench is a design bench that `make test` does not run.

| Pin | Direction | Level and impedance |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IIN | current in | one VBE (0.631 V at typ, 0.730 V at slow, 0.542 V at fast), 3.05 kOhm at typ (2.78 to 3.29 kOhm); no DC may be drawn from it |
| IOUT | current out | y_L - y_R into the next stage's input (2.6 to 4.1 kOhm) at one VBE (0.628, 0.735 and 0.530 V); its impedance at 100 kHz is capacitive: 66 fF in parallel with 1.6 GOhm at typ (0.88 to 2.2 GOhm over the corners) |
| F0CODE[5:0] | static in | f0 trim code, VDD CMOS levels |
| QCODE[3:0] | static in | Q trim code, VDD CMOS levels |

## 3 Electrical characteristics

Each row of the specification and the project's own rows (servo_pm, offpeak_gain, model_q and powerup_vce of the filter, sum_phi of the core alone) are listed below with the worst figure of the run named above, the corner where it occurred and the margin to the limit (positive when met). A stretch row gates nothing.

| Row | Limit | Worst | Where | Margin | Run | Kind, status |
|---|---|---|---|---|---|---|
{rows}

## 4 Trim

The trim runs at 27 C and 3.3 V in production test. Each step is one small-signal .ac sweep of the whole filter: f0 is the geometric mean of the -3 dB points and Q is f0 over their distance. A successive-approximation search sets the six f0 bits from the MSB at QCODE 7, then the four Q bits, keeps every code it measured and ends on the measured code nearest the target; a sweep without a peak or either -3 dB point fails. The result says when a code ran out (ended on 0 or its top code with the value still on the far side of the target), and a die whose final residual is past 1.5 % in f0 or 10 % in Q fails trim (`make trim` exits with status 1). Both codes are static pins. The code laws are listed below; over 20 mismatch samples each (`make trim-range`, design notes 1.25, not part of the run named above) the codes' mean +- 3 sigma spanned F0CODE 33.0 to 55.9 and QCODE 2.5 to 8.0 at slow, and F0CODE 5.0 to 20.7 and QCODE 4.3 to 10.9 at fast.

| DAC | Law | Nominal code | Step |
|---|---|---|---|
| f0, 6 bits | I_0 = (62 + F0CODE)/80 of I_P; If1, If2, Iq and the Q DAC's reference follow I_0 | 26 | 1.6 % to 0.8 % of f0 |
| Q, 4 bits | If3 = I_0 (9 + QCODE)/185, If4 = If3/5 | 7 | 11 % to 4.2 % of If3 |

The hold bench of the run named above trimmed the nominal die of each corner at 27 C and 3.3 V, then held the codes from -40 to 85 C and 3.0 to 3.6 V. Its codes and worst errors are listed below.

| Corner | F0CODE | QCODE | f0 at trim (MHz) | Q at trim | worst f0 error (%) | worst Q error (%) |
|---|---|---|---|---|---|---|
{codes}

The 20 mismatch samples of the trim row at typical ended on F0CODE/QCODE {trim_codes}.

## 5 Typical curves

The response of the whole filter at each corner, untrimmed at codes 26 and 7 at the corner's own supply and temperature (model bench), and trimmed at 27 C and 3.3 V (hold bench), from the run named above:

![response](datasheet_response.png)

At full scale the response is not the small-signal one. The gain against the tone's frequency at 1, 10, 20 and 40 uA at typical, each tone after the production trim, is shown below beside the small-signal gain at the same codes ({sweep_record}; this is `make sweep`, whose run design notes 1.25 names, not the run named above). At 20 uA the largest gain is {peak_gain:.2f} at {peak_tone:.2f} MHz, and 5 % either side of f0 the gain is {off_peak}: at 20 uA the gain departs from the .ac response by up to {max_change:+.0f} % (at {change_tone:.2f} MHz). The project row offpeak_gain holds the change at f0 - 5 % and f0 + 5 % at 20 uA within 15 % at every corner (benches/offpeak.py; its figures are in the table of section 3); design notes 1.24, 1.25 and 2.6 give the sources of the change and the core's fix, which answer finding 29 of the review of the drawn core.

![large-signal sweep](datasheet_sweep.png)

THD against the input's peak amplitude at 2.000 MHz. The line is the model ({thd_record}); the squares are the transistors' thd and thd_40ua rows at typical from the run named above ({thd_points}). The model's distortion is the lag's H3 and the base currents' loss in the square of the state; the transistors' distortion also comes from terms that it leaves out, the output path and the capacitance between the halves at full swing among them (design notes 1.15, 1.17 and 1.29).

![THD](datasheet_thd.png)

The model's output spectrum of a 20 uA tone ({spectrum_record}) holds only odd harmonics, H3 at {h3:.1f} dBc.

Trim codes and residuals: the transistors' 20 samples at typical from the run named above, beside the model's mismatch draws ({trim_record}; {trim_good} of {trim_all} draws trimmed).

![trim](datasheet_trim.png)

Start-up of I_P with a 10 us supply ramp at each corner, from the startup bench of the run named above (dotted: the design value Vt ln 8/R of each corner):

![start-up](datasheet_startup.png)

While the supply rises, the cascodes keep every npn13G2's VCE at or below 1.2 V: VCNH stands on followers of the four state nodes, so the cross and input devices' collectors rise with their emitters while the state capacitors charge. The project row powerup_vce (benches/powerup.py) starts the whole macro with every node at 0 V, at the nominal codes with the code pins rising with the supply through 1 kOhm, IIN without signal and IOUT into the next stage's input, and ramps VDD linearly from 0 V to the corner's supply in 10 us and, separately, in 1 us; it reads the highest VCE of every npn13G2 from the start of the ramp until 20 us after its end. The row covers these two ramps; a supply that rises faster than in 1 us is not simulated. Highest VCE in the run named above: {powerup}.

## 6 Layout

The core is drawn by layout/ifband_core.py (`make layout`) and measures {core_area:.4f} mm2 (signoff's figure ifband_core.area_um2 in the `signoff run signoff/ifband_core.toml` of {core_time}).

![ifband_core layout](ifband_core_layout.png)

## 7 Model

model/ifband.sv integrates the left and right state equations of the core in real numbers with a fixed 1 ns step (Heun's method), with each shifted base's lag as a first-order term, and the base currents of every array on a capacitor node and of the cross devices. Its parameters come from block runs at each corner: If1 to If4 and Iq from ifband_ptat and both DACs at codes 26 and 7, Vt from a unit npn13G2 at two currents, and each array's current gain from a diode-connected unit fed that array's own current a unit. An .ac of ifband_core with its node loads, each node pair driven in phase and in antiphase, gives C1, C2, the lags, the capacitance between the halves (the sinks' base-collector capacitance passed on by their cascodes, the neutralising capacitors and the wiring) and the differential loss and coupling that the model's own terms do not explain. The model bench compares its f0 and Q with the whole filter's .ac at the same codes (rows model_f0 and model_q), as listed below.

| Corner | model f0 (MHz) | transistors' f0 (MHz) | f0 error (%) | model Q | transistors' Q | Q error (%) | C1 (pF) | C2 (pF) | sum of lags (rad) |
|---|---|---|---|---|---|---|---|---|
{model}

`make model` runs the model bench at typical and then the model's self-checking bench (model/ifband_tb.sv), which holds the f0 and Q of a step's ringing and the gain of a tone at f0 against the linearised equations of the same parameters.
"""


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"make datasheet: {error}")
