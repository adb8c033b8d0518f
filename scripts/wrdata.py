import math
import os


def read(path, vectors):
    # wrdata writes each vector as a pair of columns, its scale and its values
    if not os.path.isfile(path):
        raise ValueError(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path} line {number}: not a number in '{line.strip()}'") from None
            if len(values) != 2 * vectors or not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path} line {number}: expected {2 * vectors} finite numbers")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return [list(column) for column in zip(*rows)]
