#!/usr/bin/env python3
"""Write the control lines that measure every MOSFET's terminal voltages below chosen cells"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from ennsar3b import stress  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the deck that ngspice runs, with its includes")
    parser.add_argument("--cells", required=True, nargs="+", help="subcircuits whose MOSFETs are measured")
    parser.add_argument("--out", required=True, help="control file for ngspice's source command")
    arguments = parser.parse_args()

    # Drop an earlier file, so a failed run leaves nothing to source
    out = Path(arguments.out)
    out.unlink(missing_ok=True)

    # Find the devices and write their pairs
    try:
        devices = stress.mosfets(arguments.netlist, arguments.cells)
        lines = list(stress.control_lines(devices, [cell.lower() for cell in arguments.cells]))
    except stress.NetlistError as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1
    counts = ", ".join(f"{sum(1 for _, cell, _ in devices if cell == name.lower())} in {name}" for name in arguments.cells)
    header = [f"* Device stress, written by benches/device_stress.py from {arguments.netlist}"]
    out.write_text("\n".join(header + lines) + "\n")
    print(f"device_stress: {len(devices)} MOSFETs ({counts}), wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
