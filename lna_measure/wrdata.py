import numpy as np

from lna_measure import MeasureError, read_text


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=()):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into {column name: numpy array}.

    ngspice writes a complex vector as two columns of the same name, real then
    imaginary; they come back as one complex array. The names in `columns` must be present.
    """
    lines = read_text(path).rstrip().splitlines()
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: the first line is blank, not column names")
    if is_number(header[0]):
        raise MeasureError(f"{path}: the first line holds numbers, not column names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} fields where the header names {len(header)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a field is not a number: {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the table holds NaN or infinite values")

    table = {}
    i = 0
    while i < len(header):
        name = header[i]
        if name in table:
            raise MeasureError(f"{path}: column {name!r} appears twice (set wr_singlescale)")
        if i + 1 < len(header) and header[i + 1] == name:
            table[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            table[name] = data[:, i]
            i += 1
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {', '.join(table)})")
    return table
