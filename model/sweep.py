import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, box_drift  # noqa: E402
from post import read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = [1.7, 1.8, 1.9]
TEMPS = list(range(-40, 86, 5))
SOURCES = [ROOT / "model" / "tavref_model.sv", ROOT / "model" / "tavref_model_sweep.sv"]
LIMITS = ROOT / "signoff" / "tavref.limits.toml"


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {
        "vref": (rows["vref_trim"]["min"], rows["vref_trim"]["max"]),
        "drift": rows["drift"]["max"],
        "wake": rows["wake"]["max"],
        "ramp": rows["ramp"]["max"],
    }


def corner_folder(out, corner):
    folders = sorted((out / "spec" / "model").glob(f"{corner}_*"))
    if len(folders) != 1:
        raise MeasureError(f"{corner}: {len(folders)} model bench folders in {out}")
    return folders[0]


def run_sweep(folder, grid=True):
    include = folder / "tavref_model_parameters.svh"
    if not include.is_file():
        raise MeasureError(f"{folder}: the model bench wrote no parameters")
    binary = folder / "tavref_model_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                   + [str(path) for path in SOURCES], check=True, capture_output=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)] + ([] if grid else ["+timing_only"]),
                            capture_output=True, text=True, timeout=1800, check=True)
    return parse(result.stdout, grid)


def parse(text, grid=True):
    points, offs, ramps, done = {}, [], [], False
    widths = {"point": 5, "off": 3, "ramp": 5}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] in widths and len(parts) != widths[parts[0]]:
            raise MeasureError(f"sweep line short or long: {line!r}")
        try:
            if parts[:1] == ["point"] and len(parts) == 5:
                points[(int(parts[1]), int(parts[2]), round(float(parts[3]), 3))] = float(parts[4])
            elif parts[:1] == ["off"] and len(parts) == 3:
                offs.append((float(parts[1]), float(parts[2])))
            elif parts[:1] == ["ramp"] and len(parts) == 5:
                ramps.append((float(parts[1]), float(parts[2]), float(parts[3]), float(parts[4])))
            elif parts == ["done"]:
                done = True
        except ValueError as error:
            raise MeasureError(f"sweep line garbled: {line!r}") from error
    expected = {(code, temp, supply) for code in range(16) for temp in TEMPS + [27]
                for supply in SUPPLIES}
    if not done or set(points) != (expected if grid else set()) or len(offs) != 7 or len(ramps) != 10:
        raise MeasureError("sweep record incomplete")
    return points, offs, ramps


def drift_ppm(points, code, supply):
    temps = sorted(set(TEMPS + [27]))
    return box_drift(temps, [points[(code, temp, supply)] for temp in temps], t_nom=27.0)["drift_ppm"]


def corner_records(out, corner, bounds, failures):
    folder = corner_folder(out, corner)
    figures = read_figures(folder / "command.log")
    for name in ("code", "vref_trim_v", "err_mv", "code_diff", "failures"):
        if name not in figures:
            raise MeasureError(f"{corner}: the model bench printed no {name}")
    points, offs, ramps = run_sweep(folder)
    code = int(figures["code"])
    record = {"figures": figures, "points": points, "offs": offs, "ramps": ramps, "code": code}

    low, high = bounds["vref"]
    for supply in SUPPLIES:
        value = points[(code, 27, supply)]
        if not low <= value <= high:
            failures.append(f"{corner}, trimmed code {code}, {supply} V: V_REF {value:.4f} V at 27 C")
        drift = drift_ppm(points, code, supply)
        if drift > bounds["drift"]:
            failures.append(f"{corner}, trimmed code {code}, {supply} V: drift {drift:.1f} ppm/C")
    for off, settle in offs:
        if settle > bounds["wake"]:
            failures.append(f"{corner}: wake after {off:g} us off takes {settle:.2f} us")
    for ramp, share, after_supply, after_enable in ramps:
        if min(after_supply, after_enable) > bounds["ramp"]:
            failures.append(f"{corner}: {ramp:g} us ramp, EN at {share:g} of it, settles "
                            f"{min(after_supply, after_enable):.2f} us after the later of EN and 1.7 V")
    return record


def commit():
    """The checkout's commit, marked when files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode != 0:
        return "an unknown commit (no git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


def write(out, records, bounds, failures, missing):
    low, high = bounds["vref"]
    lines = [
        "# Model sweep",
        "",
        f"Written by model/sweep.py (`make sweep`) at {commit()}. The parameters of each corner come from a run of "
        "the model bench (`signoff sim signoff/tavref.toml model --corner tt,ss_cold,ff_hot "
        f"--out {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}`), and every figure below is "
        "from Icarus runs of model/tavref_model_sweep.sv on those parameters, that is, from the model "
        "and not from the transistors. The model's agreement with the transistors at the trimmed code "
        "is the model bench's err_mv.",
        "",
        f"The specification's limits applied here: V_REF after trim at 27 C within {low} to {high} V, "
        f"drift after trim at most {bounds['drift']:g} ppm/C (box, -40 to 85 C), wake settling at most "
        f"{bounds['wake']:g} us and supply-ramp settling at most {bounds['ramp']:g} us. The trimmed code is the model "
        "bench's own search at 27 C; the limits hold it at every supply here.",
        "",
        "## Corners",
        "",
        "| corner | trimmed code | V_REF at 27 C, V | err_mv | decision margin, mV | wake delay, us | wake time constant, us |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        figures = record["figures"]
        margin = f"{figures['margin_mv']:.2f}" if "margin_mv" in figures else "none (1.200 V outside the table)"
        lines.append(f"| {corner} | {record['code']} | {figures['vref_trim_v']:.4f} | {figures['err_mv']:.3f} | "
                     f"{margin} | {figures.get('wake_delay_us', float('nan')):.3f} | "
                     f"{figures.get('wake_tau_us', float('nan')):.3f} |")
    for corner in missing:
        lines.append(f"| {corner} | failed | | | | | |")

    lines += ["", "## Trimmed code over temperature and supply", "",
              "| corner | code | VDDA, V | V_REF at 27 C, V | lowest, V | highest, V | drift, ppm/C | within limits |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        code, points = record["code"], record["points"]
        for supply in SUPPLIES:
            values = [points[(code, temp, supply)] for temp in TEMPS]
            drift = drift_ppm(points, code, supply)
            value = points[(code, 27, supply)]
            verdict = "yes" if low <= value <= high and drift <= bounds["drift"] else "no"
            lines.append(f"| {corner} | {code} | {supply:.1f} | {value:.4f} | {min(values):.4f} | "
                         f"{max(values):.4f} | {drift:.1f} | {verdict} |")

    lines += ["", "## Every code at 1.8 V", "",
              "V_REF at 27 C and the drift each code would have if the trim chose it; the supply "
              "columns give V_REF at 27 C at 1.7 and 1.9 V.", ""]
    header = "| code |" + "".join(f" {corner} 27 C, V | {corner} drift, ppm/C | {corner} 1.7 / 1.9 V |"
                                  for corner in records)
    lines += [header, "|---|" + "---|---|---|" * len(records)]
    for code in range(16):
        cells = []
        for record in records.values():
            points = record["points"]
            mark = " (trimmed)" if code == record["code"] else ""
            cells.append(f" {points[(code, 27, 1.8)]:.4f}{mark} | {drift_ppm(points, code, 1.8):.1f} | "
                         f"{points[(code, 27, 1.7)]:.4f} / {points[(code, 27, 1.9)]:.4f} |")
        lines.append(f"| {code} |" + "".join(cells))

    lines += ["", "## Wake against EN's off time", "",
              "Code 8, 1.8 V, 27 C: EN falls for the time given, then rises; V_REF within 1% of its "
              "settled value after EN rises.", "",
              "| off, us |" + "".join(f" {corner}, us |" for corner in records),
              "|---|" + "---|" * len(records)]
    for index, (off, _) in enumerate(next(iter(records.values()))["offs"] if records else []):
        lines.append(f"| {off:g} |" + "".join(f" {record['offs'][index][1]:.2f} |" for record in records.values()))

    lines += ["", "## EN against a supply ramp", "",
              "VDDA ramps from 0 to 1.8 V; EN rises at the share of the ramp given (0 with the ramp's "
              "start, 2 one ramp time after its end). Settling is counted from VDDA's crossing of "
              "1.7 V and from EN's rise; the limit holds the later of the two, which is the smaller "
              "figure.", "",
              "| ramp, us | EN at |" + "".join(f" {corner}: after 1.7 V / after EN, us |" for corner in records),
              "|---|---|" + "---|" * len(records)]
    for index, (ramp, share, _, _) in enumerate(next(iter(records.values()))["ramps"] if records else []):
        lines.append(f"| {ramp:g} | {share:g} |" + "".join(
            f" {record['ramps'][index][2]:.2f} / {record['ramps'][index][3]:.2f} |" for record in records.values()))

    lines += ["", "## What the model leaves out", "",
              "- Power-down holds V_REF at 0 at once, and every rise of EN restarts the whole wake "
              "delay, so the model's wake does not depend on the off time. The transistors' wake after "
              "a short off time was not simulated.",
              "- The start-up's reach, 1.2 V of VDDA, is the plan's budget and not a fitted figure; on a "
              "supply ramp the model starts its wake delay there. The transistors' ramp bench was not "
              "fitted.",
              "- V_d and the tap step are fitted at -40, 27 and 85 C only, and the offset, VPTAT and line "
              "terms likewise; the drift of codes other than the trimmed one was not compared with the "
              "transistors.",
              "", "## Outside the specification's limits", ""]
    lines += [f"- {failure}" for failure in failures] or ["- none"]
    for corner in missing:
        lines.append(f"- {corner}: {missing[corner]}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: sweep.py OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1]).resolve()
    bounds = limits()
    records, failures, missing = {}, [], {}
    for corner in CORNERS:
        try:
            records[corner] = corner_records(out, corner, bounds, failures)
        except (MeasureError, OSError, subprocess.SubprocessError) as error:
            print(f"sweep: {corner}: {error}", file=sys.stderr)
            missing[corner] = f"no record ({error})"
    sys.stdout.write(write(out, records, bounds, failures, missing))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
