import numpy as np

from . import MeasError

SCALES = ("frequency", "time")


def _vector_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


class Table:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name, complex_values):
        if name not in self.vectors:
            raise MeasError(f"{self.path}: no vector {name} (header has {', '.join(self.vectors) or 'none'})")
        values = self.vectors[name]
        if complex_values != np.iscomplexobj(values):
            kind = "complex (a name written twice)" if complex_values else "real"
            raise MeasError(f"{self.path}: vector {name} must be {kind}")
        return values


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None

    # HEADER
    header = lines[0].split() if lines else []
    if not header:
        raise MeasError(f"{path}: empty file or empty header line")
    if _is_number(header[0]):
        raise MeasError(f"{path}: no header of vector names (set wr_vecnames)")
    names = [_vector_name(token) for token in header]
    if names[0] not in SCALES:
        raise MeasError(f"{path}: first column is {header[0]}, expected {' or '.join(SCALES)}")

    # Columns of a complex vector carry the same name twice in a row.
    layout = []
    column = 1
    while column < len(names):
        if column + 1 < len(names) and names[column + 1] == names[column]:
            layout.append((names[column], column, column + 1))
            column += 2
        else:
            layout.append((names[column], column, None))
            column += 1
    seen = [names[0]] + [name for name, _, _ in layout]
    duplicates = sorted({name for name in seen if seen.count(name) > 1})
    if duplicates:
        raise MeasError(f"{path}: vector {', '.join(duplicates)} appears more than once (set wr_singlescale)")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasError(f"{path}: line {number} has {len(tokens)} values, the header names {len(names)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not np.all(np.isfinite(row)):
            raise MeasError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasError(f"{path}: no data rows")

    data = np.array(rows)
    # Time may repeat as printed (nine digits) near a breakpoint, but frequency may not.
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0) or (names[0] == "frequency" and np.any(steps == 0)):
        raise MeasError(f"{path}: {names[0]} does not increase (one sweep per file)")
    vectors = {}
    for name, real, imaginary in layout:
        vectors[name] = data[:, real] if imaginary is None else data[:, real] + 1j * data[:, imaginary]
    return Table(path, names[0], scale, vectors)


def load(path, scale_name, names, complex_values):
    table = read(path)
    if table.scale_name != scale_name:
        raise MeasError(f"{path}: scale is {table.scale_name}, expected {scale_name}")
    return (table.scale, *[table.vector(name, complex_values) for name in names])
