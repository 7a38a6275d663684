from dataclasses import dataclass

import numpy as np

from analysis import AnalysisError


class ModelError(AnalysisError):
    pass


# CELLS
# Switch pairs D0 to D18 in the order of dac_core: the 1, 2, 4 and 8 uA binary cells, then
# the fifteen 16 uA unary cells.
CELL_WEIGHTS = np.array([1, 2, 4, 8] + [16] * 15)
CELL_COUNT = len(CELL_WEIGHTS)
CODES = 256

# Units per cell. The 1 and 2 uA cells stack their units in series and the others put them in
# parallel. Either way a cell's relative error is, to first order, the mean of its units' errors.
CELL_UNITS = np.array([4, 2, 1, 2] + [4] * 15)
UNIT_COUNT = int(CELL_UNITS.sum())

INL_LIMIT_LSB = 0.5
DNL_LIMIT_LSB = 0.25


# CODE TO SWITCHES
def selection(codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ModelError(f"codes must lie in 0 to {CODES - 1}")
    binary = (codes[:, None] >> np.arange(4)) & 1
    unary = (codes[:, None] >> 4) > np.arange(15)
    return np.concatenate([binary, unary], axis=1).astype(np.float64)


# PROTECTION BLOCK
@dataclass(frozen=True)
class Protection:
    """The output stack as its block run measured it, against the array current."""

    array_ua: np.ndarray
    core_v: np.ndarray
    iout_ua: np.ndarray

    def __post_init__(self):
        if len(self.array_ua) < 2 or not np.all(np.diff(self.array_ua) > 0):
            raise ModelError("the protection table needs rising array currents")
        if not (len(self.core_v) == len(self.iout_ua) == len(self.array_ua)):
            raise ModelError("the protection table's columns differ in length")

    def _check(self, array_ua):
        low, high = self.array_ua[0], self.array_ua[-1]
        if np.any(array_ua < low - 1e-9) or np.any(array_ua > high + 1e-9):
            raise ModelError(
                f"array current {np.min(array_ua):.3f} to {np.max(array_ua):.3f} uA leaves the "
                f"protection table's {low:.3f} to {high:.3f} uA"
            )

    def core_voltage(self, array_ua):
        self._check(array_ua)
        return np.interp(array_ua, self.array_ua, self.core_v)

    def output_current(self, array_ua):
        self._check(array_ua)
        return np.interp(array_ua, self.array_ua, self.iout_ua)

    def array_current(self, iout_ua):
        return np.interp(iout_ua, self.iout_ua, self.array_ua)


# ARRAY BLOCK
@dataclass(frozen=True)
class Array:
    """Mismatch-free cell currents at the reference core voltage, and their relative slopes."""

    cell_ua: np.ndarray
    slope_per_v: np.ndarray
    reference_v: float

    def __post_init__(self):
        if self.cell_ua.shape != (CELL_COUNT,) or self.slope_per_v.shape != (CELL_COUNT,):
            raise ModelError(f"the array needs {CELL_COUNT} cell currents and slopes")
        if not np.all(self.cell_ua > 0):
            raise ModelError("a cell current is not positive")


# OUTPUT CURRENT
def output_current(array, protection, cell_ua, codes=None, iterations=4):
    """IOUT in uA for each sample (rows of cell_ua) and code.

    Each cell gives I_j (1 + g_j (V - Vref)), where V is the core node that the protection
    block sets at the array's total current, so the sum is A + (V - Vref) B.
    """
    cell_ua = np.atleast_2d(cell_ua)
    selected = selection(codes)
    fixed = cell_ua @ selected.T
    sloped = (cell_ua * array.slope_per_v) @ selected.T

    total = fixed
    for _ in range(iterations):
        core = protection.core_voltage(total)
        total = fixed + (core - array.reference_v) * sloped
    return protection.output_current(total)


# LINEARITY
def endpoint_linearity(currents):
    """Endpoint INL and DNL in LSB for each row of currents over all codes."""
    currents = np.atleast_2d(np.asarray(currents, dtype=np.float64))
    span = currents[:, -1] - currents[:, 0]
    if not np.all(span > 0):
        raise ModelError("a sample's full-scale span is not positive")
    lsb = span / (currents.shape[1] - 1)
    line = currents[:, :1] + np.arange(currents.shape[1]) * lsb[:, None]
    inl = (currents - line) / lsb[:, None]
    dnl = np.diff(currents, axis=1) / lsb[:, None] - 1.0
    return inl, dnl


# MISMATCH DRAWS
def cell_errors(unit_errors):
    """Relative error of each cell, the mean of its units' errors."""
    unit_errors = np.atleast_2d(unit_errors)
    if unit_errors.shape[1] != UNIT_COUNT:
        raise ModelError(f"expected {UNIT_COUNT} unit errors, got {unit_errors.shape[1]}")
    starts = np.concatenate([[0], np.cumsum(CELL_UNITS)[:-1]])
    return np.add.reduceat(unit_errors, starts, axis=1) / CELL_UNITS


def draw_cells(array, unit_sigma, samples, seed):
    rng = np.random.default_rng(seed)
    units = rng.standard_normal((samples, UNIT_COUNT)) * unit_sigma
    return array.cell_ua * (1.0 + cell_errors(units))


# YIELD
@dataclass(frozen=True)
class Yield:
    inl_max: np.ndarray
    dnl_max: np.ndarray

    @property
    def inl_yield_pct(self):
        return 100.0 * np.mean(self.inl_max <= INL_LIMIT_LSB)

    @property
    def dnl_yield_pct(self):
        return 100.0 * np.mean(self.dnl_max <= DNL_LIMIT_LSB)


def linearity_yield(array, protection, unit_sigma, samples, seed):
    cells = draw_cells(array, unit_sigma, samples, seed)
    inl, dnl = endpoint_linearity(output_current(array, protection, cells))
    return Yield(inl_max=np.max(np.abs(inl), axis=1), dnl_max=np.max(np.abs(dnl), axis=1))


# SOURCE POLARITY
# The same array feeds both phases, so its mismatch cancels between them and the mirror's
# ratio error is what is left. The row allows 1 % of the sunk current at full scale.
SOURCE_MATCH_LIMIT_PCT = 1.0
FULL_SCALE = CODES - 1


@dataclass(frozen=True)
class SourceMatch:
    mismatch_pct: np.ndarray

    @property
    def yield_pct(self):
        return 100.0 * np.mean(np.abs(self.mismatch_pct) <= SOURCE_MATCH_LIMIT_PCT)


def source_match(array, sink, source, unit_sigma, mirror_sigma, samples, seed):
    """(Isrc - Isnk)/Isnk at full scale in percent, arrays and mirrors drawn per sample."""
    cells = draw_cells(array, unit_sigma, samples, seed)
    mirror = 1.0 + np.random.default_rng([seed, 1]).standard_normal(samples) * mirror_sigma
    sunk = output_current(array, sink, cells, codes=[FULL_SCALE])[:, 0]
    sourced = mirror * output_current(array, source, cells, codes=[FULL_SCALE])[:, 0]
    return SourceMatch(mismatch_pct=100.0 * (sourced - sunk) / sunk)
