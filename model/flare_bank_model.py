#!/usr/bin/env python3
"""Read-path and yield model of FLARE-BANK.

The selected cell's swept current, less the unselected cells' leakage, is integrated into the
extracted bitline's charge curve from the wordline's rise, and the replica bitline likewise from
its four cells; the split is read at the trip and at SAE that the timing chain gives for that
replica bitline. Bit failure comes from Gaussian fits of the margins and the offset, and the
macro yield from 256 such bits.
"""

import argparse
import bisect
import math
import sys

import numpy as np
from scipy import integrate, special, stats

BITS = 256
REPLICA_CELLS = 4
UNSELECTED_CELLS = 15

# A bit is counted as failing below the specification's own floors at 1.08 V.
SNM_FLOOR = 0.040
WRITE_FLOOR = 0.150

# two-sided confidence of the band from the sample count
CONFIDENCE = 0.95


class BlockRunError(ValueError):
    """A block-run file that is missing, garbled or does not fit its use."""


# ---------------------------------------------------------------- block-run files

def read_table(path, names):
    """Numeric columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line that is not a '#' comment must name exactly the expected columns, in order."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines()
                     if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise BlockRunError(f"{path}: {error.strerror}") from error
    if not lines:
        raise BlockRunError(f"{path}: empty")

    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise BlockRunError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BlockRunError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise BlockRunError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise BlockRunError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise BlockRunError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_figures(path, names):
    """Values of 'name = number' lines (the last of each name) from a log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockRunError(f"{path}: {error.strerror}") from error

    found = {}
    for line in text.splitlines():
        left, equals, right = line.partition("=")
        fields = right.split()
        if not equals or not fields:
            continue
        try:
            found[left.strip().lower()] = float(fields[0])
        except ValueError:
            continue

    values = {}
    for name in names:
        if name.lower() not in found:
            raise BlockRunError(f"{path}: no line '{name} = number'")
        if not math.isfinite(found[name.lower()]):
            raise BlockRunError(f"{path}: {name} is not a finite number")
        values[name] = found[name.lower()]
    return values


# ---------------------------------------------------------------- block figures

class SweptCurrent:
    """Current a cell draws from a held line, against the gate and the line voltage."""

    def __init__(self, gate, line, current):
        self.gate = np.asarray(gate, dtype=float)
        self.line = np.asarray(line, dtype=float)
        self.current = np.asarray(current, dtype=float)
        if self.current.shape != (len(self.gate), len(self.line)):
            raise BlockRunError("the current table does not fit its voltage grid")
        self._gates = self.gate.tolist()
        self._lines = self.line.tolist()
        self._table = self.current.tolist()

    @classmethod
    def from_sweep(cls, table, path="sweep"):
        """From a nested DC sweep: columns line (inner sweep), gate (outer), and the current
        of the source that holds the line, which is negative while the cell pulls it down."""
        line, gate, current = table[:, 0], table[:, 1], -table[:, 2]
        gates = np.unique(np.round(gate, 9))
        lines = np.unique(np.round(line, 9))
        if len(gates) < 2 or len(lines) < 2 or len(gates) * len(lines) != len(table):
            raise BlockRunError(f"{path}: not a full grid of gate and line voltages")
        order = np.lexsort((line, gate))
        if not np.allclose(line[order].reshape(len(gates), len(lines)), lines[None, :], atol=1e-6):
            raise BlockRunError(f"{path}: not a full grid of gate and line voltages")
        return cls(gates, lines, current[order].reshape(len(gates), len(lines)))

    def __call__(self, gate, line):
        """Bilinear in the table, held at its edges."""
        i, u = _cell(self._gates, gate)
        j, v = _cell(self._lines, line)
        low, high = self._table[i], self._table[i + 1]
        return ((1 - u) * ((1 - v) * low[j] + v * low[j + 1])
                + u * ((1 - v) * high[j] + v * high[j + 1]))


def _cell(axis, value):
    """Index of the grid interval holding value, and the fraction across it (clamped)."""
    k = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    fraction = (value - axis[k]) / (axis[k + 1] - axis[k])
    return k, min(max(fraction, 0.0), 1.0)


class LineCurrent:
    """Current drawn from a held line against its voltage (one DC sweep)."""

    def __init__(self, line, current):
        order = np.argsort(line)
        self.line = np.asarray(line, dtype=float)[order]
        self.current = np.asarray(current, dtype=float)[order]

    @classmethod
    def from_sweep(cls, table, cells=1):
        return cls(table[:, 0], -cells * table[:, 1])

    def __call__(self, volts):
        return float(np.interp(volts, self.line, self.current))


class ChargeCurve:
    """Charge taken from a line against its voltage, as it falls from its precharge level.

    It holds the bitline's own capacitance with every device and wire on it, so the model
    needs no capacitance at a single voltage."""

    def __init__(self, volts, charge):
        # volts falling from the start, charge rising from zero
        self.volts = np.asarray(volts, dtype=float)
        self.charge = np.asarray(charge, dtype=float)
        if (len(self.volts) < 2 or np.any(np.diff(self.volts) >= 0)
                or np.any(np.diff(self.charge) <= 0)):
            raise BlockRunError("a charge curve must fall in voltage as its charge grows")

    @classmethod
    def from_ramp(cls, time, volts, current, path="ramp"):
        """From a run that pulls the line down by a source: time, the line's voltage, and the
        source's current (positive while it takes charge from the line)."""
        if len(time) < 3:
            raise BlockRunError(f"{path}: the line does not fall")
        charge = integrate.cumulative_trapezoid(current, time, initial=0.0)
        falling = np.minimum.accumulate(volts)
        keep = np.concatenate([[True], np.diff(falling) < -1e-6])
        volts, charge = falling[keep], charge[keep]
        if len(volts) < 3:
            raise BlockRunError(f"{path}: the line does not fall")
        if np.any(np.diff(charge) <= 0):
            # a current that reverses while the line falls is no capacitance
            raise BlockRunError(f"{path}: charge does not grow as the line falls")
        return cls(volts, charge)

    def voltage(self, charge):
        return float(np.interp(charge, self.charge, self.volts))

    def charge_at(self, volts):
        return float(np.interp(-volts, -self.volts, self.charge))

    def capacitance(self, high, low):
        """Charge over swing between two voltages."""
        return (self.charge_at(low) - self.charge_at(high)) / (high - low)


class Droop:
    """Drop of the high bitline against the falling one's voltage (the sense amplifier's
    coupling while the isolation devices are on)."""

    def __init__(self, low, drop):
        order = np.argsort(low)
        self.low = np.asarray(low, dtype=float)[order]
        self.drop = np.asarray(drop, dtype=float)[order]

    @classmethod
    def from_ramp(cls, low, high):
        falling = np.minimum.accumulate(low)
        keep = np.concatenate([[True], np.diff(falling) < -1e-6])
        return cls(falling[keep], high[0] - high[keep])

    def __call__(self, low):
        return float(np.interp(low, self.low, self.drop))


class Waveform:
    """A sampled voltage against time, held at its ends."""

    def __init__(self, time, volts):
        self.time = np.asarray(time, dtype=float)
        self.volts = np.asarray(volts, dtype=float)

    def __call__(self, time):
        return float(np.interp(time, self.time, self.volts))

    def crossing(self, level, rising=True):
        """First time the waveform passes level, linearly interpolated."""
        values = self.volts if rising else -self.volts
        target = level if rising else -level
        hits = np.nonzero((values[:-1] < target) & (values[1:] >= target))[0]
        if not len(hits):
            direction = "rises through" if rising else "falls through"
            raise BlockRunError(f"the waveform never {direction} {level:g} V")
        k = hits[0]
        fraction = (target - values[k]) / (values[k + 1] - values[k])
        return float(self.time[k] + fraction * (self.time[k + 1] - self.time[k]))


STEP = 1e-12


def discharge(charge_curve, current, gate, start, stop, step=STEP, floor=0.0, start_charge=0.0):
    """Voltage of a line that a cell current pulls down from its precharge level:
    dq/dt = I(V_gate(t), V(q)), fourth-order Runge-Kutta at a fixed step. current takes the
    gate and the line voltage; gate is a Waveform, or None for a gate that does not move.
    Once the line is below floor it is held, which saves the steps of a finished discharge.
    start_charge is the charge already taken at start (0: the line starts at its precharge level)."""
    count = int(round((stop - start) / step))
    if count < 1:
        raise BlockRunError("the integration window is empty")
    time = start + step * np.arange(count + 1)
    halves = start + step / 2 * np.arange(2 * count + 1)
    gates = (np.interp(halves, gate.time, gate.volts) if gate is not None
             else np.zeros(len(halves))).tolist()
    curve_charge = charge_curve.charge
    curve_volts = charge_curve.volts
    last = float(curve_charge[-1])
    charge = np.empty(count + 1)
    charge[0] = q = float(start_charge)

    def rate(k, q):
        return current(gates[k], float(np.interp(q, curve_charge, curve_volts)))

    k = 0
    while k < count:
        k1 = rate(2 * k, q)
        k2 = rate(2 * k + 1, q + step * k1 / 2)
        k3 = rate(2 * k + 1, q + step * k2 / 2)
        k4 = rate(2 * k + 2, q + step * k3)
        q = min(max(q + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6, 0.0), last)
        k += 1
        charge[k] = q
        if floor > 0 and np.interp(q, curve_charge, curve_volts) < floor:
            charge[k:] = q
            break
    return Waveform(time, np.interp(charge, curve_charge, curve_volts))


# ---------------------------------------------------------------- block runs to block figures

CELL_COLUMNS = ["v-sweep", "v(wl)", "i(vbl)"]
REPLICA_COLUMNS = ["v-sweep", "v(rwl)", "i(vrbl)"]
LEAK_COLUMNS = ["v-sweep", "i(vleak)"]
COLUMN_COLUMNS = ["time", "v(wl0)", "v(rwl)", "v(bl15)", "i(vbl15)", "v(blb15)", "v(rbl)",
                  "i(vrbl)"]


def load_sweeps(cell_path, replica_path, leak_path):
    """Cell, replica-cell and fifteen-cell leakage currents from the sweep run's files."""
    cell = SweptCurrent.from_sweep(read_table(cell_path, CELL_COLUMNS), cell_path)
    replica = SweptCurrent.from_sweep(read_table(replica_path, REPLICA_COLUMNS), replica_path)
    leakage = LineCurrent.from_sweep(read_table(leak_path, LEAK_COLUMNS), UNSELECTED_CELLS)
    return cell, replica, leakage


def held_rise(time, volts, vdd, name):
    """A rising wordline up to its plateau, held there (in a read it stays up past SAE). The
    plateau is the median of the pulse top, so a bump late in the pulse is not taken for it."""
    top = volts > 0.95 * vdd
    if not np.any(top):
        raise BlockRunError(f"{name} reaches only {volts.max():.3f} V of {vdd:g} V")
    plateau = float(np.median(volts[top]))
    end = int(np.argmax(volts >= plateau - 0.5e-3))
    return Waveform(time[:end + 1], volts[:end + 1])


def _before(time, moment):
    earlier = time[time < moment]
    return earlier[-1] if len(earlier) else moment


def load_column(path, vdd, bitline_start, replica_start, wordlines=None, isolated_start=None):
    """Wordline and replica wordline rise (before bitline_start, unless given), the bitline's
    charge curve and the high bitline's droop (from bitline_start), the replica bitline's
    charge curve (from replica_start), and the bitline's charge curve with the sense amplifier
    cut off (from isolated_start; None if not given), from the column run's file."""
    table = read_table(path, COLUMN_COLUMNS)
    time = table[:, 0]
    if wordlines is None:
        pulse = time < bitline_start
        wordlines = (held_rise(time[pulse], table[pulse, 1], vdd, f"{path}: WL0"),
                     held_rise(time[pulse], table[pulse, 2], vdd, f"{path}: RWL"))
    # each ramp from the last sample before it, so that its charge counts from its start
    ramp = (time >= _before(time, bitline_start)) & (time <= replica_start)
    bitline = ChargeCurve.from_ramp(time[ramp], table[ramp, 3], table[ramp, 4], f"{path}: BL15")
    droop = Droop.from_ramp(table[ramp, 3], table[ramp, 5])
    ramp = (time >= _before(time, replica_start)) & (time <= (isolated_start or time[-1]))
    replica_line = ChargeCurve.from_ramp(time[ramp], table[ramp, 6], table[ramp, 7],
                                         f"{path}: RBL")
    isolated = None
    if isolated_start is not None:
        ramp = time >= _before(time, isolated_start)
        isolated = ChargeCurve.from_ramp(time[ramp], table[ramp, 3], table[ramp, 4],
                                         f"{path}: BL15 isolated")
    return wordlines, bitline, droop, replica_line, isolated


# ---------------------------------------------------------------- read path

class ReadPath:
    """The read column and the replica bitline of one corner and supply.

    The low bitline: dq/dt = I_cell(V_WL(t) - shift, V), with V from the bitline's charge curve.
    The high bitline: its own charge curve under the leakage of the fifteen unselected cells,
    less the droop that the falling bitline pulls through the sense amplifier until ISO starts
    to cut the sense amplifier off (isolation, the time ISO passes a tenth of VDD; None: never).
    Past that point the droop no longer grows: in the split bench it even falls back a little,
    as ISO's rise couples into the high bitline.
    The replica bitline: dq/dt = k I_rep(V_RWL(t), V), with its own charge curve."""

    def __init__(self, cell, replica, leakage, bitline, replica_line, droop, wordline,
                 replica_wordline, gate_shift=0.0, isolation=None, isolated=None):
        self.cell = cell
        self.replica = replica
        self.leakage = leakage
        self.bitline = bitline
        self.replica_line = replica_line
        self.droop = droop
        self.wordline = wordline
        self.replica_wordline = replica_wordline
        self.gate_shift = gate_shift
        self.isolation = isolation
        self.isolated = isolated

    def low_bitline(self, start, stop, floor=0.0):
        """From the isolation time on (when given, with the isolated charge curve) the line
        goes on from the voltage it had reached, on the curve without the sense amplifier."""
        shift = self.gate_shift

        def current(gate, volts):
            return self.cell(gate - shift, volts)

        if self.isolation is None or self.isolated is None or not start < self.isolation < stop:
            return discharge(self.bitline, current, self.wordline, start, stop, floor=floor)
        before = discharge(self.bitline, current, self.wordline, start, self.isolation)
        after = discharge(self.isolated, current, self.wordline, before.time[-1], stop,
                          floor=floor, start_charge=self.isolated.charge_at(before.volts[-1]))
        return Waveform(np.concatenate([before.time, after.time[1:]]),
                        np.concatenate([before.volts, after.volts[1:]]))

    def high_bitline(self, low):
        leak = discharge(self.bitline, lambda gate, volts: self.leakage(volts), None,
                         low.time[0], low.time[-1])
        coupled = low.volts
        if self.isolation is not None:
            coupled = np.where(low.time > self.isolation, low(self.isolation), low.volts)
        drop = np.interp(coupled, self.droop.low, self.droop.drop)
        return Waveform(low.time, leak.volts - drop)

    def rbl(self, start, stop, floor=0.0):
        return discharge(self.replica_line,
                         lambda gate, volts: REPLICA_CELLS * self.replica(gate, volts),
                         self.replica_wordline, start, stop, floor=floor)

    def split(self, start, stop):
        """The split (high bitline less low bitline) against time, and the low bitline."""
        low = self.low_bitline(start, stop)
        high = self.high_bitline(low)
        return Waveform(low.time, high.volts - low.volts), low


def relative_error_pct(model, simulated):
    if simulated == 0:
        raise BlockRunError("the simulated value is zero, so no relative error")
    return abs(model - simulated) / abs(simulated) * 100.0


# ---------------------------------------------------------------- statistics

def log_normal_tail(z):
    """Natural log of P(N(0,1) < -z), good far into the tail."""
    return float(special.log_ndtr(-z))


def fit(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 3:
        raise BlockRunError(f"{len(samples)} samples are too few for a fit")
    if not np.all(np.isfinite(samples)):
        raise BlockRunError("a sample is not a finite number")
    return float(samples.mean()), float(samples.std(ddof=1)), len(samples)


def band(mean, sigma, count, pessimistic):
    """Mean and sigma moved to the edge of their confidence intervals, towards more failures
    (pessimistic) or fewer."""
    t = stats.t.ppf(0.5 + CONFIDENCE / 2, count - 1)
    low_chi = stats.chi2.ppf(0.5 - CONFIDENCE / 2, count - 1)
    high_chi = stats.chi2.ppf(0.5 + CONFIDENCE / 2, count - 1)
    if pessimistic:
        return mean - t * sigma / math.sqrt(count), sigma * math.sqrt((count - 1) / low_chi)
    return mean + t * sigma / math.sqrt(count), sigma * math.sqrt((count - 1) / high_chi)


def log_below_either(first, second, floor, corner_band=None):
    """Natural log of P(min(X, Y) < floor) for jointly Gaussian X and Y fitted to paired
    samples (two SNM lobes of one cell, or its two write directions).

    corner_band None uses the fitted means and sigmas; True or False moves both to the
    pessimistic or optimistic edge of their confidence band. The correlation stays as fitted."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise BlockRunError("the two margins of a cell have different sample counts")
    mean1, sigma1, count = fit(first)
    mean2, sigma2, _ = fit(second)
    if sigma1 <= 0 or sigma2 <= 0:
        raise BlockRunError("a margin has no spread, so no Gaussian fit")
    rho = float(np.corrcoef(first, second)[0, 1])
    rho = min(max(rho, -0.999), 0.999)
    if corner_band is not None:
        mean1, sigma1 = band(mean1, sigma1, count, corner_band)
        mean2, sigma2 = band(mean2, sigma2, count, corner_band)
    return log_union(mean1, sigma1, mean2, sigma2, rho, floor)


def log_union(mean1, sigma1, mean2, sigma2, rho, floor):
    """ln P(X < floor or Y < floor) = ln [P(X < floor) + P(X >= floor, Y < floor)]."""
    a = (mean1 - floor) / sigma1
    b = (mean2 - floor) / sigma2
    first = log_normal_tail(a)

    # P(X >= floor, Y < floor): X's standard score x runs from -a upwards, and Y given x is
    # Gaussian with mean rho x and sigma sqrt(1 - rho^2); the integrand is summed in logs
    # so that tails far below 1e-300 keep their exponent.
    x = np.linspace(-a, -a + 40.0, 8001)
    spread = math.sqrt(1.0 - rho * rho)
    log_terms = stats.norm.logpdf(x) + special.log_ndtr((-b - rho * x) / spread)
    second = float(special.logsumexp(log_terms) + math.log(x[1] - x[0]))
    return float(np.logaddexp(first, second))


def log_below(samples, floor, corner_band=None):
    """ln P(X < floor) for a Gaussian fitted to samples."""
    mean, sigma, count = fit(samples)
    if sigma <= 0:
        raise BlockRunError("no spread, so no Gaussian fit")
    if corner_band is not None:
        mean, sigma = band(mean, sigma, count, corner_band)
    return log_normal_tail((mean - floor) / sigma)


def log_sense_failure(split_of_shift, shift_sigma, offsets, corner_band=None):
    """ln P(the split of a bit is below its sense amplifier's offset, either sign).

    The cell's weakness is taken as a shift of its wordline voltage (Gaussian, shift_sigma),
    and split_of_shift gives the split of a cell so shifted. A bit is read both ways, so an
    offset beyond the split in either direction counts."""
    mean, sigma, count = fit(offsets)
    mean = abs(mean)
    if corner_band is not None:
        # a larger offset is the pessimistic side
        low_mean, sigma = band(-mean, sigma, count, corner_band)
        mean = max(-low_mean, 0.0)
    scores = np.linspace(-8.0, 40.0, 481)
    log_terms = []
    for score in scores:
        split = split_of_shift(score * shift_sigma)
        # offset beyond +split, or below -split
        log_offset = np.logaddexp(log_normal_tail((split - mean) / sigma),
                                  log_normal_tail((split + mean) / sigma))
        log_terms.append(stats.norm.logpdf(score) + log_offset)
    return float(special.logsumexp(log_terms) + math.log(scores[1] - scores[0]))


def log_sum(*logs):
    return float(special.logsumexp(logs))


def macro_yield_pct(log_bit_failure, bits=BITS):
    """Share of macros with no failing bit, in percent."""
    probability = math.exp(log_bit_failure)
    if probability >= 1.0:
        return 0.0
    return 100.0 * math.exp(bits * math.log1p(-probability))


def log10(natural_log):
    return natural_log / math.log(10.0)


# ---------------------------------------------------------------- sample files

SNM_COLUMNS = ["seed", "read_snm_lobe0_mv", "read_snm_lobe1_mv", "read0_ua", "read1_ua"]
WM_COLUMNS = ["seed", "write_margin_bl_mv", "write_margin_blb_mv"]
OFFSET_COLUMNS = ["seed", "sa_offset_mv"]


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def margin_failures(snm, writes, corner_band=None):
    """ln of the read-SNM and write-margin failure probabilities of a bit, from the sample
    tables (SNM_COLUMNS and WM_COLUMNS, margins in mV)."""
    log_snm = log_below_either(snm[:, 1] / 1000, snm[:, 2] / 1000, SNM_FLOOR, corner_band)
    log_write = log_below_either(writes[:, 1] / 1000, writes[:, 2] / 1000, WRITE_FLOOR,
                                 corner_band)
    return log_snm, log_write


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Read-SNM and write-margin failure of a bit, and the yield of 256 such bits, "
                    "from the model's sample files.")
    parser.add_argument("--snm", required=True, help="SNM samples (" + " ".join(SNM_COLUMNS) + ")")
    parser.add_argument("--wm", required=True, help="write-margin samples ("
                        + " ".join(WM_COLUMNS) + ")")
    args = parser.parse_args(argv)

    try:
        snm = read_table(args.snm, SNM_COLUMNS)
        writes = read_table(args.wm, WM_COLUMNS)
        results = {label: margin_failures(snm, writes, corner_band)
                   for label, corner_band in (("", None), ("_high", True), ("_low", False))}
    except BlockRunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for label, (log_snm, log_write) in results.items():
        log_bit = log_sum(log_snm, log_write)
        print(f"snm_fail{label}_log10 = {log10(log_snm):.9g}")
        print(f"write_fail{label}_log10 = {log10(log_write):.9g}")
        print(f"margin_fail{label}_log10 = {log10(log_bit):.9g}")
        print(f"margin_yield{label}_pct = {macro_yield_pct(log_bit):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
