import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def square(time, start, stop, high):
    """A level of high between start and stop with 1 ns edges, 0 elsewhere."""
    edge = 1e-9
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return high * (rise - fall)


@pytest.fixture
def writer():
    return write_columns
