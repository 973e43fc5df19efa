#!/usr/bin/env python3
"""Figures of a whole-converter run"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ennsar3b import metrics, raw, record  # noqa: E402

FIRST_SAMPLE_EDGE = 2
SOURCES = [("vdd", "vdd"), ("vrefp", "refp_source"), ("vrefn", "refn_source")]


def load(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"reading {folder / (name + '.raw')}", flush=True)
    return raw.read(folder / f"{name}.raw"), vdd, folder


def write_codes(folder, conversions, first_index):
    with open(folder / "codes.csv", "w") as file:
        file.write("sample,edge_s,differential_v,code,valid,converted\n")
        for index, item in enumerate(conversions):
            file.write(f"{first_index + index},{item.edge:.6e},{item.differential:.6f},{item.code},{int(item.valid)},{int(item.converted)}\n")


def convert(name, count, first_index=0, plates=True):
    """Read a run, write its codes and print them."""
    vectors, vdd, folder = load(name)
    items = record.conversions(vectors, vdd, FIRST_SAMPLE_EDGE, count, plates=plates)
    write_codes(folder, items, first_index)
    codes = [item.code for item in items]
    print("codes:", " ".join(str(code) for code in codes))
    return vectors, items, codes


def sine(arguments):
    quarter = int(float(os.environ.get("SIGNOFF_QUARTER", arguments.quarter)))

    # Convert and judge the quarter's 16 samples
    vectors, items, codes = convert("adc_sine", 16, 16 * quarter)
    print(f"code_error_lsb = {metrics.code_error_lsb(codes, [item.differential for item in items])}")
    print(f"converted = {sum(item.converted for item in items)}")
    print(f"margin_ns = {metrics.margin_ns([i.end for i in items], [i.last_decision for i in items], [i.settled for i in items]):.4f}")
    power = record.supply_power_mw(vectors, SOURCES, items[0].edge, items[-1].edge + (items[1].edge - items[0].edge))
    print(f"power_mw = {power:.4f}")


def ramp(arguments):
    quarter = int(float(os.environ.get("SIGNOFF_QUARTER", arguments.quarter)))

    # Convert the 17 steps
    _, _, codes = convert("adc_ramp", 17, plates=False)
    expected = range(16 * quarter, 16 * quarter + 16)
    missing = metrics.missing_codes(codes, expected)
    print(f"missing: {' '.join(str(code) for code in missing) or 'none'}")
    print(f"missing_codes = {len(missing)}")
    print(f"reversals = {metrics.reversals(codes)}")


def ripple(arguments):
    # Two quiet conversions, then fifteen under ripple
    _, _, codes = convert("adc_ripple", 17, plates=False)
    print(f"code_shift_lsb = {metrics.code_shift_lsb(codes[:2], codes[2:])}")


def skew(arguments):
    # Six mid-code inputs, c2 ahead of its bits
    _, items, codes = convert("adc_skew", 6)
    differential = [item.differential for item in items]
    print(f"wrong_codes = {sum(error != 0 for error in metrics.code_errors(codes, differential))}")
    print(f"code_error_lsb = {metrics.code_error_lsb(codes, differential)}")
    print(f"converted = {sum(item.converted for item in items)}")


def threshold(arguments):
    # Two inputs on a coarse threshold, two on a fine one
    _, items, codes = convert("adc_threshold", 4)
    print(f"code_error_lsb = {metrics.code_error_lsb(codes, [item.differential for item in items])}")
    print(f"timed_out = {sum(not item.converted for item in items)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "ramp", "ripple", "skew", "threshold"])
    parser.add_argument("--quarter", default="0")
    arguments = parser.parse_args()
    try:
        {"sine": sine, "ramp": ramp, "ripple": ripple, "skew": skew, "threshold": threshold}[arguments.bench](arguments)
    except (raw.RawError, metrics.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
