"""Spectra and transfers on a common frequency grid, and the charge a spectrum is worth through a shaper."""
import math
import pathlib

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    pass


def read(path, columns):
    """Named columns of a wrdata table against its frequency column, checked."""
    frequency, values = read_columns(path, "frequency", columns)
    if frequency[0] <= 0:
        raise SpectrumError(f"{path}: frequency is not positive")
    return frequency, values


def read_columns(path, scale, columns):
    """Named columns of a wrdata table against its first column, which must be scale and increase."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SpectrumError(f"{path}: fewer than two rows")
    names = rows[0]
    if names[0] != scale:
        raise SpectrumError(f"{path}: the first column is '{names[0]}', not {scale}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise SpectrumError(f"{path}: no column '{missing[0]}'")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise SpectrumError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SpectrumError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{path}: a value is not finite")
    first = values[:, 0]
    if np.any(np.diff(first) <= 0):
        raise SpectrumError(f"{path}: {scale} does not increase")
    return first, {name: values[:, names.index(name)] for name in columns}


def complex_column(path, vector):
    frequency, columns = read(path, [f"real({vector})", f"imag({vector})"])
    return frequency, columns[f"real({vector})"] + 1j * columns[f"imag({vector})"]


def grid(start, stop, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def density_on(frequency, density, target):
    """A noise density moved onto target frequencies, log-log between points and held flat outside."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise SpectrumError("a noise density is negative")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(target), np.log(frequency), np.log(floor)))


def transfer_on(frequency, transfer, target):
    """A complex transfer moved onto target frequencies, magnitude log-log and phase linear in log f."""
    magnitude = density_on(frequency, np.abs(transfer), target)
    phase = np.interp(np.log(target), np.log(frequency), np.unwrap(np.angle(transfer)))
    return magnitude * np.exp(1j * phase)


def power(frequency, density_squared):
    """Integral of a power density over linear frequency (trapezoid)."""
    frequency = np.asarray(frequency, dtype=float)
    density_squared = np.asarray(density_squared, dtype=float)
    if frequency.shape != density_squared.shape or frequency.size < 2:
        raise SpectrumError("a spectrum needs at least two matching points")
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency does not increase")
    if not np.all(np.isfinite(density_squared)) or np.any(density_squared < 0):
        raise SpectrumError("a power density is negative or not finite")
    return float(np.sum(np.diff(frequency) * (density_squared[1:] + density_squared[:-1]) / 2))


def enc(frequency, current_squared, transfer, peak_per_coulomb):
    """Equivalent noise charge in electrons of an input current density through a transfer.

    current_squared is the input current's power density (A²/Hz), transfer the input current's
    transfer to the output (V/A) and peak_per_coulomb the output's peak for a charge impulse (V/C).
    """
    if not peak_per_coulomb > 0:
        raise SpectrumError("the peak per charge must be positive")
    output = power(frequency, np.asarray(current_squared) * np.abs(transfer) ** 2)
    return math.sqrt(output) / peak_per_coulomb / ELECTRON
