"""The model bench's figures across corners by range, the worst of each, the link budget."""

import argparse
import json
import math
import sys
from pathlib import Path

from model.link import ber_from_q
from model.measure import MeasureError, worst

# figure, unit, which way is worse
COLUMNS = [
    ("bw_mhz", "MHz", "min"),
    ("bw_xtor_mhz", "MHz", "min"),
    ("bw_error_pct", "%", "max"),
    ("zt_dbohm", "dBohm", "min"),
    ("in_rms_na", "nA", "max"),
    ("pm_deg", "deg", "min"),
    ("eye_kohm", "kOhm", "min"),
    ("isi_pct", "%", "max"),
    ("receiver_noise_uv", "uV", "max"),
    ("sens_ua_pp", "uA pp", "max"),
]

# prefix of a range's figures, and the range in words
RANGES = [("", "high range, standard photodiode"), ("mid_", "mid range, large photodiode")]


def read_corners(spec_dir):
    """Figures of every corner's model.json under SPEC_DIR/model/, typical first."""
    folders = sorted((path for path in (Path(spec_dir) / "model").glob("*") if path.is_dir()),
                     key=lambda path: (path.name != "tt", path.name))
    if not folders:
        raise MeasureError(f"{spec_dir}: no model bench runs under model/")
    corners = {}
    for folder in folders:
        path = folder / "model.json"
        try:
            figures = json.loads(path.read_text())["figures"]
        except OSError as error:
            raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
        except (ValueError, KeyError, TypeError):
            raise MeasureError(f"{path}: not a model bench result (no figures)") from None
        names = [prefix + column[0] for prefix, _ in RANGES for column in COLUMNS]
        for name in names + ["bit_rate_mbps", "prbs_order", "q"]:
            value = figures.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"{path}: figure {name} missing or not a number")
        corners[folder.name] = figures
    return corners


def worst_corner(values, sense):
    """Name and value of the worst corner of {corner: value}; ties take the first."""
    names = list(values)
    index, value = worst([values[name] for name in names], sense)
    return names[index], value


def table(corners, prefix=""):
    """A Markdown table of one range, one corner a row, then the worst of each column."""
    header = ["corner"] + [f"{name} ({unit})" for name, unit, _ in COLUMNS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner, figures in corners.items():
        cells = [f"{figures[prefix + name]:.4g}" for name, _, _ in COLUMNS]
        lines.append("| " + " | ".join([corner] + cells) + " |")
    if len(corners) < 2:
        return lines
    worst_cells = []
    for name, _, sense in COLUMNS:
        values = {key: figures[prefix + name] for key, figures in corners.items()}
        corner, value = worst_corner(values, sense)
        worst_cells.append(f"{value:.4g} ({corner})")
    lines.append("| worst | " + " | ".join(worst_cells) + " |")
    return lines


def budget_lines(corners, prefix="", label="high range, standard photodiode"):
    """One range's link budget in words, corner by corner."""
    lines = []
    for corner, figures in corners.items():
        eye, isi = figures[prefix + "eye_kohm"], figures[prefix + "isi_pct"]
        noise, sensitivity = figures[prefix + "receiver_noise_uv"], figures[prefix + "sens_ua_pp"]
        lines.append(
            f"{corner}, {label}: {figures['bit_rate_mbps']:.0f} Mb/s NRZ,"
            f" PRBS-{figures['prbs_order']:.0f}, Q = {figures['q']:g}"
            f" (BER {ber_from_q(figures['q']):.2g}), through the receiver filter:"
            f" eye opening {eye:.3g} kOhm x I_pp, ISI {isi:.2g}%, noise {noise:.3g} uV rms,"
            f" needs {sensitivity:.3g} uA pp"
            f" ({sensitivity / 2:.3g} uA average)")
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="corners", description=__doc__)
    arguments.add_argument("spec_dir", help="a signoff run's spec folder, holding model/CORNER/")
    args = arguments.parse_args(argv)
    try:
        corners = read_corners(args.spec_dir)
    except MeasureError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    for prefix, label in RANGES:
        print(f"{label}:")
        print("\n".join(table(corners, prefix)))
        print()
    for prefix, label in RANGES:
        print("\n".join(budget_lines(corners, prefix, label)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
