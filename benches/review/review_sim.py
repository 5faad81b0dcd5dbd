import math
import re
import time
from pathlib import Path

import numpy as np

from ilmos import spice

REPO = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

class ReviewError(RuntimeError):
    pass


def require_close(label, value, reference, tolerance, relative=False):
    """Fail when value is further than tolerance from reference (a fraction of it if relative)."""
    limit = tolerance * abs(reference) if relative else tolerance
    if not abs(value - reference) <= limit:
        raise ReviewError(f"{label}: {value:.6g} is more than {limit:.3g} from {reference:.6g}")


def run_dir(case):
    folder = REPO / "build" / "review" / case
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def render(template_name, **values):
    return spice.render(template_name, folder=BENCHES, **values)


def simulate(deck_text, folder, name, defines=None):
    """Run a deck with ilmos.spice.run and return its log and the wall time in seconds."""
    start = time.monotonic()
    log = spice.run(deck_text, folder, name, defines=defines)
    return log, time.monotonic() - start


def read_figures(path, expected=()):
    path = Path(path)
    if not path.is_file():
        raise ReviewError(f"figure file missing: {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ReviewError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise ReviewError(f"{path}:{number}: not a number {line!r}") from exc
        if not math.isfinite(value):
            raise ReviewError(f"{path}:{number}: not finite {line!r}")
        figures[match.group(1)] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ReviewError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_wrdata(path, vectors, increasing=True):
    """Columns of an ngspice wrdata file as (scale, [vector, ...])."""
    path = Path(path)
    if not path.is_file():
        raise ReviewError(f"waveform file missing: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ReviewError(f"{path}: unparsed waveform data") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * vectors:
        raise ReviewError(f"{path}: expected {2 * vectors} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ReviewError(f"{path}: non-finite samples")
    time_axis = data[:, 0]
    steps = np.diff(time_axis)
    if np.any(steps <= 0) if increasing else not (np.all(steps < 0) or np.all(steps > 0)):
        raise ReviewError(f"{path}: scale is not monotonic")
    return time_axis, [data[:, 2 * index + 1] for index in range(vectors)]


def write_figures(path, figures):
    lines = [f"{name} = {value:.6g}" if isinstance(value, (int, float)) else f"{name} = {value}"
             for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


def tone_phasors(time_axis, signal, frequencies, window):
    """Complex amplitudes at each frequency over exactly window seconds from the first sample."""
    if len(time_axis) < 2:
        raise ReviewError("too few samples")
    step = time_axis[1] - time_axis[0]
    if not np.allclose(np.diff(time_axis), step, rtol=1e-6, atol=1e-18):
        raise ReviewError("samples are not evenly spaced")
    count = int(round(window / step))
    if abs(count * step - window) > 1e-3 * step or count > len(time_axis):
        raise ReviewError("window does not fit the samples")
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6:
            raise ReviewError(f"{frequency} Hz is not coherent in {window} s")
    t = time_axis[:count] - time_axis[0]
    x = signal[:count]
    return [2 / count * np.sum(x * np.exp(-2j * np.pi * f * t)) for f in frequencies]
