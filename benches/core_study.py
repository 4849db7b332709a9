# ---------------------------------------------------------------
# core_study.py  core lag, THD and amplitude study
# ---------------------------------------------------------------
"""python3 -m benches.core_study [--jobs 4]

Runs the splitter and core with the core bench's bias currents at
typical, 3.3 V and 27 C, and prints three tables: THD at 20 uA and the
lag of the shifted bases of the product core, the gain and THD of the
product core against amplitude at f0 and 5 % either side, and the same
with the npn13G2 junction capacitances scaled to 1 %. Variants with
other unit counts on the shifted bases were run on the first cut (design
notes, section 1.14); since the node-2 sinks went to 32 units
each loop's counts are ratios, so they are no longer made here.
"""

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .filter import ROOT
from .spectrum import harmonics, read_wave, thd, window

SETTLE = 10e-6
CYCLES = 10
AMPLITUDES = (5e-6, 10e-6, 20e-6, 40e-6)
OFFSETS = (-0.05, 0.0, 0.05)

# the product's unit rows on the node-1 and node-2 shifted bases, cross device:shift
VARIANTS = [("2:8", "8:2")]

# bias currents as in the core bench, whose .param line sets their values
BIAS = """IQ    vdd   iq    {iq}
I1A   vdd   sh1l  {if1}
I1B   vdd   sh1r  {if1}
I1C   vdd   sh2l  {if1}
I1D   vdd   sh2r  {if1}
IK1A  n2l   0     {if1}
IK1B  n2r   0     {if1}
IK1C  n1r   0     {if1}
IK1D  n1l   0     {if1}
I2A   vdd   si2l  {if2}
I2B   vdd   si2r  {if2}
IK2A  ul    0     {if2}
IK2B  ur    0     {if2}
I4A   vdd   si4l  {if4}
I4B   vdd   si4r  {if4}
IK4A  ur    0     {if4}
IK4B  ul    0     {if4}
IK3A  n2l   0     {if3}
IK3B  n2r   0     {if3}
IBSA  vdd   vb1l  {if1/4}
IBSB  vdd   vb1r  {if1/4}
IBSC  vdd   vb2l  {if1/4}
IBSD  vdd   vb2r  {if1/4}"""


def bias_values():
    """The core bench's .param line of bias currents."""
    match = re.search(r"^\.param if1=.*$", (ROOT / "benches/core_bias.sp").read_text(), re.M)
    if match is None:
        raise SystemExit("benches/core_bias.sp: no .param line of bias currents")
    return match.group(0)


def models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"


def header(folder, junctions):
    """Typical models; with junctions below 1 the HBT section's own
    parameters are written out with the three junction scales changed."""
    lib = models() / "models"
    lines = [f".lib {lib / name} {section}" for name, section in
             [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
              ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")]]
    if junctions == 1:
        lines.append(f".lib {lib / 'cornerHBT.lib'} hbt_typ")
    else:
        section = (lib / "cornerHBT.lib").read_text().split(".LIB hbt_typ\n")[1].split(".ENDL")[0]
        for line in section.splitlines():
            match = re.match(r"\.param (vbic_cje|vbic_cjc|vbic_cjcp) = ", line)
            if match:
                line = f".param {match.group(1)} = {junctions}"
            elif line.startswith(".include"):
                line = f".include {lib / line.split()[1]}"
            lines.append(line)
    lines += [f".include {lib / 'sg13g2_bondpad.lib'}",
              ".option method=gear reltol=1e-4 klu", ".temp 27", ".param vdd=3.3"]
    path = folder / f"header_{junctions}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def core(folder, rows):
    """The product core."""
    return ROOT / "spice/ifband_core.spice"


def run(folder, name, hdr, netlist, tone=None, peak=None):
    """One ngspice run: .ac response and lags, or a tone's transient."""
    source = "IIN 0 ul dc 0 ac 1" + (f" sin(0 {peak} {tone})" if peak else "")
    if peak:
        analysis = [f"save i(vyl) i(vyr)", f"tran 2n {SETTLE + CYCLES / tone} {SETTLE} 2n",
                    "let y = i(vyl) - i(vyr)", "linearize y", f"wrdata {name}.txt y"]
    else:
        analysis = ["save v(n1l) v(n1r) v(n2l) v(sh1l) v(sh2l) i(vyl) i(vyr)",
                    "ac dec 400 500k 8meg", "let h = mag(i(vyl) - i(vyr))", "meas ac peak max h",
                    "let h3 = peak/sqrt(2)", "meas ac flo when h=h3 rise=1", "meas ac fhi when h=h3 fall=1",
                    "let f0 = sqrt(flo*fhi)", "let q = f0/(fhi - flo)",
                    "let lag1 = ph(v(sh1l)/v(n2l))", "let lag2 = ph(v(sh2l)/v(n1r))",
                    "meas ac phi1 find lag1 at=$&f0", "meas ac phi2 find lag2 at=$&f0",
                    "echo \"f0 = $&f0\"", "echo \"q = $&q\"", "echo \"gain = $&peak\"",
                    "echo \"phi1 = $&phi1\"", "echo \"phi2 = $&phi2\""]
    deck = "\n".join([
        f"core study {name}", f".include {hdr}", f".include {ROOT / 'spice/ifband_splitter.spice'}",
        f".include {netlist}", "VDD vdd 0 {vdd}", "VCNH vcnh 0 2.3", "VCNL vcnl 0 1.2", source,
        "XS vdd 0 vcnh ul ur iq ifband_splitter",
        "XC vdd 0 vcnh vcnl ul ur yl yr sh1l sh1r sh2l sh2r si2l si2r si4l si4r n1l n1r n2l n2r vb1l vb1r vb2l vb2r ifband_core",
        bias_values(), BIAS, "VYL yl 0 0.8", "VYR yr 0 0.8", ".control", "set num_threads=1", "op", *analysis,
        ".endc", ".end"]) + "\n"
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    if peak:
        time, (signal,) = read_wave(folder / f"{name}.txt")
        time, signal = window(time, signal, SETTLE, CYCLES, tone)
        levels = harmonics(time, signal, tone, 6)
        return {"gain": levels[0] / peak, "thd": thd(levels)}
    figures = dict(re.findall(r"^(f0|q|gain|phi1|phi2) = (\S+)$", result.stdout, re.M))
    if len(figures) != 5:
        raise SystemExit(f"{name}: .ac figures missing\n{result.stdout[-2000:]}")
    return {key: float(value) for key, value in figures.items()}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.core_study")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/core_study")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck",
         *(f"osdi {path}" for path in sorted((models() / "osdi").glob("*.osdi")))]) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    typical, linear = header(folder, 1), header(folder, 0.01)
    pool = ThreadPoolExecutor(args.jobs)

    # lag against THD
    netlists = {rows: core(folder, rows) for rows in VARIANTS}
    small = {rows: pool.submit(run, folder, "ac_product", typical, netlists[rows])
             for rows in VARIANTS}
    small = {rows: job.result() for rows, job in small.items()}
    large = {rows: pool.submit(run, folder, "thd_product", typical, netlists[rows],
                               small[rows]["f0"], 20e-6) for rows in VARIANTS}
    print("* THD at 20 uA peak at each variant's own f0 against the lag of the shifted bases")
    print(f"* {'node 1':>6} {'node 2':>6} {'f0 MHz':>8} {'Q':>6} {'sum phi':>8} {'THD %':>6}")
    for rows in VARIANTS:
        figures = small[rows]
        lag = abs(figures["phi1"]) + abs(figures["phi2"])
        print(f"  {rows[0]:>6} {rows[1]:>6} {figures['f0'] / 1e6:8.4f} {figures['q']:6.2f} "
              f"{lag:8.4f} {large[rows].result()['thd']:6.2f}")

    # amplitude at f0 and off it
    for label, hdr in (("kit junctions", typical), ("junction capacitances at 1 %", linear)):
        centre = run(folder, f"ac_{hdr.stem}", hdr, netlists[VARIANTS[0]])
        jobs = {(offset, peak): pool.submit(run, folder, f"amp_{hdr.stem}_{offset}_{peak}", hdr,
                                            netlists[VARIANTS[0]], centre["f0"] * (1 + offset), peak)
                for offset in OFFSETS for peak in AMPLITUDES}
        print(f"* product core, {label}: f0 {centre['f0'] / 1e6:.4f} MHz, Q {centre['q']:.2f}, "
              f"gain {centre['gain']:.3f} from .ac")
        print(f"* {'tone':>6} " + " ".join(f"{peak * 1e6:>4.0f} uA gain, THD %" for peak in AMPLITUDES))
        for offset in OFFSETS:
            cells = (jobs[offset, peak].result() for peak in AMPLITUDES)
            print(f"  {offset * 100:+5.0f}% " + " ".join(f"{cell['gain']:>10.3f} {cell['thd']:>8.2f}"
                                                        for cell in cells))


if __name__ == "__main__":
    main()
