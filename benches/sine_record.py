#!/usr/bin/env python3
"""Sine record of the four adc_sine quarters"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from ennsar3b import metrics  # noqa: E402
from ennsar3b.converter import ideal_code  # noqa: E402


def read_quarters(folder, corner):
    rows = []
    for quarter in range(4):
        path = Path(folder) / f"{corner}_quarter_{quarter}" / "codes.csv"
        if not path.is_file():
            raise metrics.RecordError(f"{path} is missing: quarter {quarter} did not run or failed")
        with open(path) as file:
            rows += list(csv.DictReader(file))
    rows.sort(key=lambda row: int(row["sample"]))
    if [int(row["sample"]) for row in rows] != list(range(64)):
        raise metrics.RecordError("the quarters do not make samples 0 to 63")
    return np.array([int(row["code"]) for row in rows]), np.array([float(row["differential_v"]) for row in rows])


def plot(codes, differential, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = np.argsort(differential)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    line = np.linspace(-0.85, 0.85, 2000)
    axes.plot(line, ideal_code(line), color="0.7", linewidth=1, label="ideal quantizer")
    axes.plot(differential[order], codes[order], "o", markersize=3, label="transistors")
    axes.set_xlabel("differential input at the sampling edge (V)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the adc_sine runs, one folder a quarter")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default="build/sine_codes.png")
    arguments = parser.parse_args()
    try:
        codes, differential = read_quarters(arguments.folder, arguments.corner)
    except metrics.RecordError as error:
        sys.exit(f"error: {error}")

    print("sample  input_mV  code  ideal")
    for index, (code, volts) in enumerate(zip(codes, differential)):
        print(f"{index:6d}  {volts * 1e3:8.1f}  {code:4d}  {ideal_code(volts):5d}")
    print(f"code_error_lsb = {metrics.code_error_lsb(codes, differential)}")
    print(f"sndr_db = {metrics.sndr_db(codes, 31, 64):.2f}")
    plot(codes, differential, arguments.plot)


if __name__ == "__main__":
    main()
