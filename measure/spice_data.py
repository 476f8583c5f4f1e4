"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np

from measure import MeasureError


def read_wrdata(path):
    """Return (scale_name, scale, vectors) from an ngspice wrdata file.

    The benches set wr_singlescale and wr_vecnames before wrdata, so the file
    has one header line of names and then one row a point, scale first. A complex
    vector fills two columns under the same name (real, imaginary), and comes
    back as a complex array.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data rows")

    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a non-numeric data field") from None
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path} has rows of a different width than its header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} contains a non-finite value")

    # group columns by name, two equal names in a row make one complex vector
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors or name == names[0]:
            raise MeasureError(f"{path} repeats the vector {name}")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    if not vectors:
        raise MeasureError(f"{path} holds a scale and no vectors")
    return names[0], rows[:, 0], vectors
