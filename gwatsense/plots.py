"""Draws the datasheet's model plots from the model bench's records (model.json in each run folder).

    python -m gwatsense.plots RUNS_FOLDER OUTPUT_FOLDER
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
CORNERS = ("tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_125C")


def records(folder):
    found = {}
    for path in sorted(Path(folder).glob("**/model.json")):
        record = json.loads(path.read_text())
        found[path.parent.name] = record
    if not any(name in found for name in CORNERS):
        raise SystemExit(f"no model records of the corners under {folder}")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def cco_curve(record, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for temp, curve in sorted(record["curves"].items(), key=lambda item: float(item[0])):
        axes.plot([1e6 * value for value in curve["current_a"]], [1e-6 * value for value in curve["frequency_hz"]],
                  "o-", label=f"{float(temp):g} C")
    axes.set_xlabel("current into vcco beside the buffer's (uA)")
    axes.set_ylabel("cco_clk (MHz)")
    axes.set_title(f"Ring at its trim code, {record['corner']}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def density(found, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for name in CORNERS:
        if name in found:
            axes.plot(found[name]["temps"], found[name]["density_2mhz"], label=f"{name}, 2 MHz")
    if CORNERS[0] in found:
        record = found[CORNERS[0]]
        axes.plot(record["temps"], record["cases"]["rc1"]["density"], "--", label=f"{CORNERS[0]}, re-centred")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("bitstream density")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def two_point(found, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, record in sorted(found.items()):
        if not name.startswith(CORNERS[0]):
            continue
        for case, style in (("rc1", "-"), ("rc0p6", ":"), ("rc1p4", "--")):
            axes.plot(record["temps"], record["cases"][case]["error_2pt_c"], style, linewidth=0.8, color="C0"
                      if case == "rc1" else "C1" if case == "rc0p6" else "C2")
    for case, color, label in (("rc1", "C0", "RC nominal"), ("rc0p6", "C1", "RC 40 % low"),
                               ("rc1p4", "C2", "RC 40 % high")):
        axes.plot([], [], color=color, label=label)
    axes.axhline(1.0, color="k", linewidth=0.6)
    axes.axhline(-1.0, color="k", linewidth=0.6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after two-point trim (C)")
    axes.set_title(f"{CORNERS[0]}, nominal and mismatch samples", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    found = records(sys.argv[1])
    output = Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    if CORNERS[0] in found:
        cco_curve(found[CORNERS[0]], output / "model_cco_curve.png")
    density(found, output / "model_density.png")
    two_point(found, output / "model_error_two_point.png")


if __name__ == "__main__":
    main()
