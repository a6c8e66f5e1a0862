# ----------------------------------------------------------------------------
# rfdmodel.py  divider model: fit of the block AC runs, sensitivity curve
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class ModelError(Exception):
    pass


# Rules of the curve
REFERENCE_HZ     = 1e9
LATCH_FACTOR     = 2.0
HARMONIC_LIMIT   = 1.0 / 3.0
CONVERSION_STEPS = 128

# Fits
FIT_BAND_HZ      = (4e9, 200e9)
FIT_MAX_ERROR    = 0.02
LATCH_BAND_SHARE = 0.5
LATCH_FIT_SHARE  = 0.1
FIT_ORDERS       = range(2, 13)
FIT_ITERATIONS   = 30
GIN_BAND_HZ      = (20e9, 150e9)
SOURCE_AT_HZ     = 40e9

# Searches
SEARCH_START_HZ  = 40e9
SEARCH_LOW_HZ    = 8e9
SEARCH_HIGH_HZ   = 300e9
SEARCH_TOLERANCE = 1e-4
PIN_LOW_DBM      = -60.0
PIN_HIGH_DBM     = 10.0
PIN_TOLERANCE_DB = 0.01


# ----------------------------------------------------------------------------
# Source power and pin amplitude
# ----------------------------------------------------------------------------

def open_circuit_peak(pin_dbm):
    """Open-circuit differential peak of the 100 ohm source at available power pin."""
    return math.sqrt(800.0 * 10.0 ** (pin_dbm / 10.0) * 1e-3)


def available_power(open_peak):
    if open_peak <= 0:
        raise ModelError("source amplitude must be positive")
    return 10.0 * math.log10(open_peak ** 2 / 800.0 / 1e-3)


# ----------------------------------------------------------------------------
# Rational responses
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rational:
    """H(f) = direct + sum of residue / (j f - pole), poles and residues in Hz."""
    poles:    tuple
    residues: tuple
    direct:   float = 0.0

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        value = np.full(freq.shape, complex(self.direct))
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / (1j * freq - pole)
        return value if value.shape else complex(value)

    @property
    def order(self):
        return len(self.poles)


def _pair_basis(s, poles):
    """Real basis of partial fractions; a complex pair gives two columns."""
    columns, index = [], 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag != 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
            index += 2
        else:
            columns.append(1 / (s - pole))
            index += 1
    return np.array(columns).T


def _residues(poles, weights):
    residues, index = [], 0
    while index < len(poles):
        if poles[index].imag != 0:
            residue = weights[index] + 1j * weights[index + 1]
            residues += [residue, residue.conjugate()]
            index += 2
        else:
            residues.append(complex(weights[index]))
            index += 1
    return residues


def _sorted_pairs(values):
    """Conjugate pairs next to each other, positive imaginary part first."""
    pairs, singles = [], []
    for value in values:
        if abs(value.imag) > 1e-9 * abs(value):
            if value.imag > 0:
                pairs.append(value)
        else:
            singles.append(complex(value.real, 0.0))
    ordered = []
    for value in sorted(pairs, key=abs):
        ordered += [value, value.conjugate()]
    return np.array(ordered + sorted(singles, key=abs))


def _starting_poles(freq, order):
    spots = np.geomspace(freq[0] * 2, freq[-1], max(order // 2, 1))
    poles = []
    for spot in spots[: order // 2]:
        poles += [complex(-spot / 50, spot), complex(-spot / 50, -spot)]
    if order % 2:
        poles.append(complex(-freq[-1], 0.0))
    return np.array(poles)


def vector_fit(freq, response, order, iterations=FIT_ITERATIONS, weights=None):
    """Rational fit by pole relocation (vector fitting), strictly proper.

    Frequencies in Hz. Each pass solves for the residues of the response and
    of a weight function on the same poles, and moves the poles to the zeros
    of the weight; unstable poles are mirrored into the left half-plane.
    weights scales each point's error in every least-squares solution.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 2 * order + 2:
        raise ModelError(f"{freq.size} points are too few for order {order}")
    weights = np.ones(freq.size) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != freq.shape or np.any(weights <= 0):
        raise ModelError("fit weights must be positive, one a point")
    column_weights = weights[:, None]

    # work in units of the highest frequency, for conditioning
    scale = float(freq[-1])
    freq = freq / scale
    s = 1j * freq
    poles = _starting_poles(freq, order)
    for _ in range(iterations):
        basis = _pair_basis(s, poles)
        system = np.hstack([basis, np.ones((freq.size, 1)), -basis * response[:, None]])
        system = system * column_weights
        rows = np.vstack([system.real, system.imag])
        target = np.concatenate([(weights * response).real, (weights * response).imag])
        solution = np.linalg.lstsq(rows, target, rcond=None)[0]
        sigma = solution[order + 1:]

        # zeros of the weight: eigenvalues of the pole matrix less b c'
        matrix = np.zeros((order, order))
        column = np.zeros(order)
        index = 0
        while index < order:
            pole = poles[index]
            if pole.imag != 0:
                matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag],
                                                            [-pole.imag, pole.real]]
                column[index:index + 2] = [2.0, 0.0]
                index += 2
            else:
                matrix[index, index] = pole.real
                column[index] = 1.0
                index += 1
        zeros = np.linalg.eigvals(matrix - np.outer(column, sigma))
        zeros = np.where(zeros.real > 0, -zeros.conjugate(), zeros)
        poles = _sorted_pairs(zeros)
        if poles.size != order:
            raise ModelError("pole relocation lost a pole")

    basis = _pair_basis(s, poles) * column_weights
    rows = np.vstack([basis.real, basis.imag])
    target = np.concatenate([(weights * response).real, (weights * response).imag])
    solution = np.linalg.lstsq(rows, target, rcond=None)[0]
    residues = np.array(_residues(poles, solution))
    return Rational(tuple(poles * scale), tuple(residues * scale))


def fit_response(freq, response, max_error=FIT_MAX_ERROR, orders=FIT_ORDERS,
                 band=None, band_error=None):
    """Lowest-order stable fit whose largest error is within max_error.

    With band (a mask of the points) and band_error, the fit weights the
    band by max_error / band_error and also needs the largest error of the
    real part there to be within band_error. Returns (fit, error, band
    error), the last None without a band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    weights = None
    if band is not None:
        band = np.asarray(band, dtype=bool)
        if band.shape != freq.shape or not band.any():
            raise ModelError("the weighted band holds no fitted point")
        if not band_error or band_error <= 0:
            raise ModelError("the weighted band needs a positive error bound")
        weights = np.where(band, max(max_error / band_error, 1.0), 1.0)

    best = None
    for order in orders:
        try:
            fit = vector_fit(freq, response, order, weights=weights)
        except (ModelError, np.linalg.LinAlgError):
            continue
        misfit = fit(freq) - response
        error = float(np.max(np.abs(misfit)))
        in_band = None if band is None else float(np.max(np.abs(misfit.real[band])))
        score = error / max_error if band is None else max(error / max_error,
                                                           in_band / band_error)
        if best is None or score < best[0]:
            best = (score, fit, error, in_band)
        if score <= 1.0:
            return fit, error, in_band
    if best is None:
        raise ModelError("no rational fit converged")
    _, fit, error, in_band = best
    reached = f"best {error:.4f}" + ("" if band is None else f", {in_band:.4f} in the band")
    target = f"{max_error}" + ("" if band is None else f" and {band_error:.4f} in the band")
    raise ModelError(f"no fit of order {orders[-1]} or less reaches an error of {target} "
                     f"({reached} at order {fit.order})")


# ----------------------------------------------------------------------------
# Block AC data
# ----------------------------------------------------------------------------

@dataclass
class BlockData:
    offsets:   np.ndarray        # quad offset v, V
    gains:     np.ndarray        # gain at REFERENCE_HZ against v, complex
    freq:      np.ndarray        # Hz
    loop:      np.ndarray        # lower pair to ld through the switched quad
    output:    np.ndarray        # the same drive to the divider outputs
    source:    np.ndarray        # v(inp - inn) per volt of open-circuit source
    input:     np.ndarray        # quad bases per v(inp - inn)


def _numbers(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not numeric") from None
        if len(values) != columns:
            raise ModelError(f"{path.name} line {number} has {len(values)} columns, "
                             f"{columns} expected")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path.name} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} holds a value that is not finite")
    return data


def read_blocks(folder):
    """The files that model_ac.sp writes: model_gain.txt and model_loop.txt."""
    folder = Path(folder)
    gain = _numbers(folder / "model_gain.txt", 4)
    loop = _numbers(folder / "model_loop.txt", 9)
    if gain.shape[0] < 8:
        raise ModelError("model_gain.txt holds fewer than 8 offsets")
    if np.any(np.diff(gain[:, 1]) <= 0):
        raise ModelError("quad offsets in model_gain.txt do not rise")
    if np.any(np.diff(loop[:, 0]) <= 0):
        raise ModelError("frequencies in model_loop.txt do not rise")
    return BlockData(
        offsets=gain[:, 1],
        gains=gain[:, 2] + 1j * gain[:, 3],
        freq=loop[:, 0],
        loop=loop[:, 1] + 1j * loop[:, 2],
        output=loop[:, 3] + 1j * loop[:, 4],
        source=loop[:, 5] + 1j * loop[:, 6],
        input=loop[:, 7] + 1j * loop[:, 8],
    )


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

@dataclass
class Model:
    corner:      str
    gin_dc:      float
    gin_pole_hz: float
    source_gain: float
    offsets:     np.ndarray
    gains:       np.ndarray
    loop:        Rational
    output:      Rational
    delay_s:        float = 0.0
    start_cycles:   int = 1
    release_cycles: int = 1
    notes:          list = field(default_factory=list)

    # input
    def input_gain(self, fin):
        return self.gin_dc / math.sqrt(1.0 + (fin / self.gin_pole_hz) ** 2)

    def quad_amplitude(self, fin, amplitude):
        return self.input_gain(fin) * amplitude

    def pin_amplitude(self, pin_dbm):
        return self.source_gain * open_circuit_peak(pin_dbm)

    # conversion
    def offset_gain(self, offset):
        """g(v): odd, linear between table points, held beyond the last."""
        magnitude = np.interp(np.abs(offset), self.offsets, self.gains)
        return np.sign(offset) * magnitude

    def conversion(self, amplitude):
        """K(a) = (1/pi) integral of g(a cos t) cos t over 0 to pi."""
        theta = (np.arange(CONVERSION_STEPS) + 0.5) * math.pi / CONVERSION_STEPS
        values = self.offset_gain(amplitude * np.cos(theta)) * np.cos(theta)
        return float(values.sum() / CONVERSION_STEPS)

    # rules
    def division_gain(self, fin, amplitude):
        conversion = self.conversion(self.quad_amplitude(fin, amplitude))
        return conversion * abs(self.loop(fin / 2))

    def latch_gain(self, fin, amplitude):
        conversion = self.conversion(self.quad_amplitude(fin, amplitude))
        return LATCH_FACTOR * conversion ** 2 * self.loop(fin).real

    def harmonic_ratio(self, fin):
        return abs(self.output(1.5 * fin)) / abs(self.output(fin / 2))

    def divides(self, fin, amplitude):
        return (self.division_gain(fin, amplitude) >= 1.0
                and self.latch_gain(fin, amplitude) < 1.0
                and self.harmonic_ratio(fin) <= HARMONIC_LIMIT)

    # searches
    def edge(self, amplitude, upward):
        """Last dividing fin from SEARCH_START_HZ outward, by bisection."""
        inside = SEARCH_START_HZ
        if not self.divides(inside, amplitude):
            raise ModelError(f"{self.corner}: the model does not divide at "
                             f"{inside / 1e9:g} GHz with {amplitude:.4g} V")
        outside = SEARCH_HIGH_HZ if upward else SEARCH_LOW_HZ
        if self.divides(outside, amplitude):
            raise ModelError(f"{self.corner}: the model still divides at "
                             f"{outside / 1e9:g} GHz")
        # a scan first, so that a band with a gap ends at the gap
        for fin in np.geomspace(inside, outside, 200)[1:]:
            if not self.divides(fin, amplitude):
                outside = fin
                break
            inside = fin
        while abs(outside - inside) > SEARCH_TOLERANCE * inside:
            middle = math.sqrt(inside * outside)
            if self.divides(middle, amplitude):
                inside = middle
            else:
                outside = middle
        return inside

    def sensitivity(self, fin):
        """Lowest available power in dBm at which the model divides at fin.

        A scan upward in 1 dB steps finds the first dividing power, so that a
        curve closed at high power by the latch rule still gives its lower end.
        """
        low = PIN_LOW_DBM
        if self.divides(fin, self.pin_amplitude(low)):
            raise ModelError(f"{self.corner}: the model divides at {low} dBm, "
                             f"{fin / 1e9:g} GHz")
        for high in np.arange(low + 1.0, PIN_HIGH_DBM + 0.5, 1.0):
            if self.divides(fin, self.pin_amplitude(high)):
                break
            low = high
        else:
            raise ModelError(f"{self.corner}: the model does not divide at "
                             f"{fin / 1e9:g} GHz up to {PIN_HIGH_DBM} dBm")
        while high - low > PIN_TOLERANCE_DB:
            middle = 0.5 * (low + high)
            if self.divides(fin, self.pin_amplitude(middle)):
                high = middle
            else:
                low = middle
        return float(high)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def _at(freq, values, target):
    real = np.interp(target, freq, values.real)
    imag = np.interp(target, freq, values.imag)
    return complex(real, imag)


def fit_input(freq, response, band=GIN_BAND_HZ):
    """Gain and one pole: 1/|G|^2 = 1/G0^2 (1 + (f/fp)^2), fitted in the band."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few input points in the fitted band")
    x = freq[inside] ** 2
    y = 1.0 / np.abs(response[inside]) ** 2
    slope, intercept = np.polyfit(x, y, 1)
    if intercept <= 0:
        raise ModelError("input gain fit has no positive DC gain")
    gain = 1.0 / math.sqrt(intercept)
    pole = math.sqrt(intercept / slope) if slope > 0 else math.inf
    return gain, pole


def output_delay(loop, output, input_phase, fin):
    """Input rising crossing to output rising crossing, first-harmonic estimate.

    The fin/2 mode locks with the lower-pair phase at half the loop phase
    plus half the quad's drive phase; the lower pair and the shift are taken
    to add no phase of their own. The result is taken modulo one input
    period, because the divider locks in either of two output phases.
    """
    omega = 2 * math.pi * fin
    phase = (input_phase - np.angle(loop(fin / 2))) / 2 + np.angle(output(fin / 2))
    rising_out = (-math.pi / 2 - phase) / (omega / 2)
    rising_in = (-math.pi / 2) / omega
    return float((rising_out - rising_in) % (1.0 / fin))


def latch_threshold(gains):
    """Smallest Re{Hn} at which the latch rule can fail: 1 / (2 K^2) at the
    largest K, that of a quad switched hard by the largest gain, 2 g / pi."""
    largest = 2.0 * float(np.max(np.abs(gains))) / math.pi
    return 1.0 / (LATCH_FACTOR * largest ** 2)


def latch_band(freq, loop, threshold):
    """Points where the latch rule decides the upper edge.

    Re{Hn} first falls below zero, then comes back as a small positive lobe
    near the upper edge, where 2 K^2 Re{Hn} crosses 1. The band is the
    points from the first negative one on whose Re{Hn} is at least half the
    threshold.
    """
    negative = np.nonzero(np.asarray(loop).real < 0)[0]
    if not negative.size:
        return np.zeros(len(freq), dtype=bool)
    later = np.arange(len(freq)) >= negative[0]
    return later & (np.asarray(loop).real >= LATCH_BAND_SHARE * threshold)


def fit(data, corner):
    freq = data.freq
    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    if np.count_nonzero(band) < 40:
        raise ModelError("too few loop points in the fitted band")
    notes = []

    # g(v): sign and size at the reference frequency
    gains = np.sign(data.gains.real) * np.abs(data.gains)
    if gains[0] != 0 and abs(gains[0]) > 0.02 * np.max(np.abs(gains)):
        raise ModelError(f"gain with the quad balanced is {gains[0]:.3g}, not near zero")
    gains[0] = 0.0
    if np.any(gains[1:] <= 0):
        raise ModelError("g(v) is not positive for positive offsets")

    # Hn and the output path, normalised at the reference frequency
    loop_reference = _at(freq, data.loop, REFERENCE_HZ)
    output_reference = _at(freq, data.output, REFERENCE_HZ)
    switched = abs(loop_reference)
    if abs(switched - gains[-1]) > 0.05 * gains[-1]:
        notes.append(f"switched-quad gain {switched:.3f} differs from g at the "
                     f"largest offset {gains[-1]:.3f}")
    # Hn weighted where the latch rule decides, so that the upper edge does not
    # rest on an error of the size of the fit tolerance
    loop_data = data.loop[band] / loop_reference
    threshold = latch_threshold(gains)
    latch = latch_band(freq[band], loop_data, threshold)
    if latch.any():
        loop, loop_error, latch_error = fit_response(freq[band], loop_data, band=latch,
                                                     band_error=LATCH_FIT_SHARE * threshold)
        latch_freq = freq[band][latch]
        notes.append(f"Hn weighted on {latch.sum()} points from {latch_freq[0] / 1e9:.1f} to "
                     f"{latch_freq[-1] / 1e9:.1f} GHz, largest error of its real part "
                     f"{latch_error:.4f} against the latch threshold {threshold:.4f}")
    else:
        loop, loop_error, _ = fit_response(freq[band], loop_data)
        notes.append("Re{Hn} has no positive lobe above a negative region in the fitted band, "
                     "so no point is weighted")
    output, output_error, _ = fit_response(freq[band], data.output[band] / output_reference)
    notes.append(f"Hn fitted with {loop.order} poles, largest error {loop_error:.4f}")
    notes.append(f"output path fitted with {output.order} poles, largest error "
                 f"{output_error:.4f}")

    gin_dc, gin_pole = fit_input(freq, data.input)
    source_gain = abs(_at(freq, data.source, SOURCE_AT_HZ))

    input_phase = float(np.interp(SOURCE_AT_HZ, freq, np.unwrap(np.angle(data.input))))
    delay = output_delay(loop, output, input_phase, SOURCE_AT_HZ)
    return Model(corner=corner, gin_dc=gin_dc, gin_pole_hz=gin_pole,
                 source_gain=source_gain, offsets=np.array(data.offsets),
                 gains=gains, loop=loop, output=output, delay_s=delay, notes=notes)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_counts(start_cycles, release_cycles):
    """START_CYCLES and RELEASE_CYCLES from the transistors' counts.

    The counts are rounded up, so that the model never divides before the
    transistors do.
    """
    counts = []
    for name, value in (("start", start_cycles), ("release", release_cycles)):
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"the transistors' {name} count is {value}")
        counts.append(math.ceil(value))
    if min(counts) < 1:
        raise ModelError("the transistors divide in less than one cycle")
    return tuple(counts)


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def _array(values):
    return "'{" + ", ".join(f"{value:.9e}" for value in values) + "}"


def write_include(model, path, generator):
    """Parameter include for model/rfd_div2.sv."""
    loop, output = model.loop, model.output
    lines = [
        "// " + "-" * 76,
        f"// rfd_div2_params.svh  model parameters at corner {model.corner}",
        "// " + "-" * 76,
        f"// Generated by {generator} from the block AC runs. Do not edit.",
        "// The tables are initialised variables, because Icarus 13 has no",
        "// unpacked array parameters.",
        "",
        f'localparam string CORNER        = "{model.corner}";',
        f"localparam real   GIN_DC        = {model.gin_dc:.9e};",
        f"localparam real   GIN_POLE_HZ   = {model.gin_pole_hz:.9e};",
        f"localparam real   SOURCE_GAIN   = {model.source_gain:.9e};",
        f"localparam real   DELAY_S       = {model.delay_s:.9e};",
        f"localparam int    START_CYCLES  = {model.start_cycles};",
        f"localparam int    RELEASE_CYCLES = {model.release_cycles};",
        f"localparam int    G_POINTS      = {len(model.offsets)};",
        f"real              G_OFFSET_V [G_POINTS] = {_array(model.offsets)};",
        f"real              G_GAIN     [G_POINTS] = {_array(model.gains)};",
    ]
    for prefix, response in (("HN", loop), ("OUT", output)):
        poles = np.array(response.poles)
        residues = np.array(response.residues)
        lines += [
            f"localparam int    {prefix}_POLES      = {response.order};",
            f"real              {prefix}_POLE_RE [{prefix}_POLES] = {_array(poles.real)};",
            f"real              {prefix}_POLE_IM [{prefix}_POLES] = {_array(poles.imag)};",
            f"real              {prefix}_RES_RE  [{prefix}_POLES] = {_array(residues.real)};",
            f"real              {prefix}_RES_IM  [{prefix}_POLES] = {_array(residues.imag)};",
            f"localparam real   {prefix}_DIRECT     = {response.direct:.9e};",
        ]
    Path(path).write_text("\n".join(lines) + "\n")


GRID_FINS       = np.geomspace(8e9, 160e9, 31)
GRID_AMPLITUDES = np.geomspace(2e-3, 1.0, 21)
GRID_GUARD      = (0.02, 0.05)


def grid_points(model):
    """Grid of (fin, amplitude, expected) away from the curve's boundary.

    A point is kept only when the model gives the same answer 2% either side
    in fin and 5% either side in amplitude, so that the Verilog model, which
    evaluates the same equations in its own arithmetic, is judged only where
    the answer is not a matter of rounding.
    """
    points = []
    for fin in GRID_FINS:
        for amplitude in GRID_AMPLITUDES:
            answer = model.divides(fin, amplitude)
            near = [model.divides(fin * (1 + sign * GRID_GUARD[0]), amplitude)
                    for sign in (-1, 1)]
            near += [model.divides(fin, amplitude * (1 + sign * GRID_GUARD[1]))
                     for sign in (-1, 1)]
            if all(value == answer for value in near):
                points.append((float(fin), float(amplitude), int(answer)))
    return points


def write_grid(points, path):
    Path(path).write_text("".join(f"{fin:.9e} {amplitude:.9e} {expected}\n"
                                  for fin, amplitude, expected in points))
