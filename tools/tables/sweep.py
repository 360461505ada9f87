# ============================================================================
# sweep.py           ngspice runs, readers and device figures
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


class NoRollOff(TableError):
    pass


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# Linear slope of |h21| in log-log axes that counts as 20 dB/decade.
SLOPE_TOLERANCE = 0.1

# Lowest |h21| at which a 20 dB/decade point is trusted for extrapolation.
H21_FLOOR = 2.0

# Frequency near which fT is extrapolated when the roll-off allows it.
FT_REFERENCE_HZ = 15e9


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ----------------------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------------------

def read_blocks(path):
    """Return the (names, rows) blocks of a wrdata file written with
    appendwrite, where each write starts with its own header line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing ngspice output")

    blocks = []
    names = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        if not _is_number(fields[0]):
            if names is not None:
                blocks.append(_close_block(path, names, rows))
            names = fields
            rows = []
            continue

        if names is None:
            raise TableError(f"{path}:{number}: data before any header")
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} columns "
                             f"under a header of {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsable row") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: non-finite value")
        rows.append(values)

    if names is None:
        raise TableError(f"{path}: no header in ngspice output")
    blocks.append(_close_block(path, names, rows))
    return blocks


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _close_block(path, names, rows):
    if not rows:
        raise TableError(f"{path}: header with no data rows")
    return names, np.array(rows)


def column(block, name):
    """Real column, or complex when ngspice wrote the name twice."""
    names, data = block
    where = [index for index, entry in enumerate(names) if entry == name]
    if len(where) == 1:
        return data[:, where[0]]
    if len(where) == 2 and where[1] == where[0] + 1:
        return data[:, where[0]] + 1j * data[:, where[1]]
    raise TableError(f"column {name} not found once or as a complex pair "
                     f"in {' '.join(names)}")


# ----------------------------------------------------------------------------
# Transit frequency
# ----------------------------------------------------------------------------

def transit_frequency(frequency, h21):
    """fT = f |h21(f)| at the 20 dB/decade point nearest FT_REFERENCE_HZ."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(h21))
    if frequency.size < 3 or frequency.size != gain.size:
        raise TableError("h21 sweep needs at least three matching points")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise TableError("h21 sweep frequencies must rise and be positive")
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise TableError("h21 magnitude is zero or not finite")

    log_f = np.log10(frequency)
    log_gain = np.log10(gain)
    slope = np.gradient(log_gain, log_f)

    usable = (np.abs(slope + 1.0) <= SLOPE_TOLERANCE) & (gain >= H21_FLOOR)
    if not np.any(usable):
        raise NoRollOff("h21 never falls at 20 dB/decade above "
                         f"|h21| = {H21_FLOOR:g}")

    candidates = np.flatnonzero(usable)
    distance = np.abs(log_f[candidates] - math.log10(FT_REFERENCE_HZ))
    best = candidates[np.argmin(distance)]
    return float(frequency[best] * gain[best])


# ----------------------------------------------------------------------------
# Inversion level
# ----------------------------------------------------------------------------

def slope_factor(gm_id, temp_c):
    """Subthreshold slope factor n from the weak-inversion peak of gm/ID."""
    peak = float(np.max(gm_id))
    if peak <= 0:
        raise TableError("gm/ID never positive")
    return 1.0 / (peak * thermal_voltage(temp_c))


def inversion_coefficient(id_per_square, gm_id, temp_c):
    """Return (IC, n, Ispec) with IC = (ID / (W/L)) / Ispec.

    Each point's IC estimate inverts gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)).
    Ispec is the median of (ID / (W/L)) / IC over the points in moderate
    inversion, where that estimate holds best.
    """
    ut = thermal_voltage(temp_c)
    n = slope_factor(gm_id, temp_c)
    ratio = np.clip(gm_id * n * ut, 1e-9, 1.0)
    estimate = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0

    moderate = (estimate > 0.1) & (estimate < 10.0)
    if np.count_nonzero(moderate) < 3:
        raise TableError("sweep has too few points in moderate inversion")
    specific = float(np.median(id_per_square[moderate] / estimate[moderate]))
    return id_per_square / specific, n, specific


# ----------------------------------------------------------------------------
# Resampling
# ----------------------------------------------------------------------------

def log_interpolate(x_points, x, y, log_y=False):
    """Interpolate y at x_points in log10(x), optionally in log10(y)."""
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    y = np.asarray(y, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise TableError("sweep variable is not monotonic")
    x_points = np.asarray(x_points, dtype=float)
    if x_points.min() < x[0] or x_points.max() > x[-1]:
        raise TableError(f"sweep covers {x[0]:.3g} to {x[-1]:.3g}, not "
                         f"{x_points.min():.3g} to {x_points.max():.3g}")
    if log_y:
        return 10.0 ** np.interp(np.log10(x_points), np.log10(x),
                                 np.log10(y))
    return np.interp(np.log10(x_points), np.log10(x), y)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

# The VBIC self-heating limiter can report a NaN during Newton iterations
# deep in high injection, and gmin stepping then converges, so that note is
# not an error here. The written values are checked for being finite.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                        r"not available|no such vector", re.IGNORECASE)


def make_run_folder(output_dir, pdk_root):
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise TableError(f"{spiceinit}: kit .spiceinit not found")
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=output_dir))
    text = spiceinit.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def run_ngspice(deck, folder, name, pdk_root, timeout=600):
    """Run one deck in folder; raise TableError on any sign of failure."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    if shutil.which("ngspice") is None:
        raise TableError("ngspice not found on PATH")

    # The timeout only catches a hung process and always fails the run.
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name],
                                cwd=folder, env=environment,
                                stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TableError(f"{name}: ngspice hung past {timeout} s") from None
    log_path.write_text(result.stdout)

    if result.returncode != 0:
        raise TableError(f"{name}: ngspice exited {result.returncode}, "
                         f"see {log_path}")
    errors = [line for line in result.stdout.splitlines()
              if ERROR_LINE.search(line)]
    if errors:
        raise TableError(f"{name}: {errors[0].strip()} (see {log_path})")
    return log_path
