"""Plot the comparator's offset against the trim code at each corner (datasheet figure).

Reads trim_table.csv of each corner from a signoff run folder (default: the whole run's,
build/signoff/arnica/spec/trim) and writes docs/figures/trim.png. Generated figure: rerun after
a trim run (`python3 tools/plot_trim.py [FOLDER]`). A missing corner is an error.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]


def read_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    codes = [int(row["code"]) for row in rows]
    if codes != list(range(64)):
        raise SystemExit(f"plot_trim: {path} does not hold codes 0..63 in order")
    return codes, [float(row["offset_mv"]) for row in rows]


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "arnica" / "spec" / "trim"
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in CORNERS:
        path = folder / corner / "trim_table.csv"
        if not path.exists():
            raise SystemExit(f"plot_trim: {path} is missing")
        codes, offsets = read_table(path)
        ax.plot(codes, offsets, marker=".", markersize=3, linewidth=1, label=corner)
    ax.axhline(24, color="grey", linewidth=0.6, linestyle="--")
    ax.axhline(-24, color="grey", linewidth=0.6, linestyle="--")
    ax.axvline(27, color="grey", linewidth=0.6, linestyle=":")
    ax.set_xlabel("trim code")
    ax.set_ylabel("comparator offset (mV)")
    ax.set_title("arnica-sar trim law (schematic, nominal devices)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = ROOT / "docs" / "figures" / "trim.png"
    fig.savefig(out)
    print(f"plot_trim: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
