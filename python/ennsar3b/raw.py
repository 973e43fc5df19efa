"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return a dict of vector name (lower case) to numpy array from a binary or ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()

    # Parse header
    names, points, offset, binary = [], None, None, None
    position = 0
    count = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line.lower().startswith("no. variables:"):
            count = int(line.split(":", 1)[1])
        elif line.lower().startswith("no. points:"):
            points = int(line.split(":", 1)[1])
        elif line.lower().startswith("flags:") and "complex" in line.lower():
            raise RawError(f"{path}: complex data is not a transient record")
        elif line.lower() == "variables:":
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif line.lower() in ("binary:", "values:"):
            offset, binary = position, line.lower() == "binary:"
            break
    if offset is None or not names or points is None:
        raise RawError(f"{path}: not an ngspice raw file (header incomplete)")

    # Read values
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=-1, offset=offset)
        if values.size < points * len(names):
            raise RawError(f"{path}: {values.size} values for {points} points of {len(names)} vectors")
        values = values[: points * len(names)].reshape(points, len(names))
    else:
        words = data[offset:].decode("latin-1").split()
        numbers = [float(word) for index, word in enumerate(words) if index % (len(names) + 1) != 0]
        if len(numbers) < points * len(names):
            raise RawError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
        values = np.array(numbers[: points * len(names)]).reshape(points, len(names))
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def voltage(vectors, node):
    """Node voltage v(node), with a clear error when it is missing."""
    return _pick(vectors, f"v({node.lower()})")


def current(vectors, source):
    """Branch current i(source) of a voltage source, positive into its plus terminal."""
    return _pick(vectors, f"i({source.lower()})")


def _pick(vectors, key):
    if key not in vectors:
        raise RawError(f"{key} is not in the record, which holds {', '.join(sorted(vectors)[:10])} and more")
    return vectors[key]
