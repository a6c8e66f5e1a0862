# ----------------------------------------------------------------------------
# noisemeas.py  noise source sizes, crossing jitter and phase-noise floor
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from benches.rfdmeas import MeasureError, check_time

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
ZERO_C    = 273.15

MIN_CROSSINGS = 200


# ----------------------------------------------------------------------------
# Source sizes
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    kelvin = temp_c + ZERO_C
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def base_density(ic, resistance, temp_c):
    """Series base source of a bipolar device, V/sqrt(Hz).

    Collector shot noise referred to the base, VT sqrt(2q/Ic), and the
    thermal noise of the base and emitter resistances in series with it.
    """
    if not ic > 0:
        raise MeasureError(f"collector current {ic} A is not positive")
    if resistance < 0:
        raise MeasureError(f"base and emitter resistance {resistance} ohm is negative")
    vt = thermal_voltage(temp_c)
    shot = vt * vt * 2 * CHARGE / ic
    thermal = 4 * BOLTZMANN * (temp_c + ZERO_C) * resistance
    return math.sqrt(shot + thermal)


def resistor_density(resistance, temp_c):
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance} ohm is not positive")
    return math.sqrt(4 * BOLTZMANN * (temp_c + ZERO_C) * resistance)


def sample_sigma(density, step):
    """Standard deviation of samples, every step seconds, of white noise of a one-sided density.

    Linear interpolation between independent samples gives a one-sided
    density of 2 sigma^2 step at low frequency.
    """
    if not step > 0:
        raise MeasureError(f"sample step {step} s is not positive")
    return density / math.sqrt(2 * step)


# ----------------------------------------------------------------------------
# Operating point and .noise output
# ----------------------------------------------------------------------------

PRINT_LINE = re.compile(r"^\s*(@\S+\[\w+\])\s*=\s*(\S+)\s*$")


def parse_prints(text):
    """Values of '@device[parameter] = value' lines, keyed by the lower-case name."""
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"non-finite value in '{line.strip()}'")
        values[match.group(1).lower()] = value
    return values


def need(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise MeasureError(f"the operating point printed no {name}") from None


def parse_ascii_raw(text):
    """{name: value} of a one-point ASCII raw file (ngspice, filetype=ascii)."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError("the noise file is not an ASCII raw file") from None
    if points != 1:
        raise MeasureError(f"the noise file holds {points} points, one expected")

    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasureError(f"unparsed variable line '{line.strip()}'")
        names.append(fields[2].lower())

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"unparsed value line '{line.strip()}'") from None
    if len(numbers) != count:
        raise MeasureError(f"the noise file holds {len(numbers)} values for {count} variables")
    return dict(zip(names, numbers))


# Noise of an npn13G2 that its base source carries: collector shot noise and
# the base and emitter resistances
BASE_MECHANISMS = ("ic", "rb", "rbi", "re")


DEVICE_NOISE = re.compile(r"^onoise_[a-z]\.(?P<path>.+)\.(?P<element>qnpn13g2|nr1|nsg13_hv_nmos)"
                          r"(?:_(?P<mechanism>.+))?$")


def noise_shares(spectrum, sources, instance):
    """Shares of the divider's own output noise power density at one frequency.

    spectrum maps ngspice's onoise_ names to densities; devices under
    instance are the divider's. Returns (covered, shares): the share that
    the sources carry, and each device's share by path.
    """
    totals, parts = {}, {}
    for name, density in spectrum.items():
        match = DEVICE_NOISE.match(name)
        if not match or not match.group("path").startswith(instance.lower() + "."):
            continue
        path, mechanism = match.group("path"), match.group("mechanism")
        if mechanism:
            parts.setdefault(path, {})[mechanism] = density ** 2
        else:
            totals[path] = density ** 2
    whole = sum(totals.values())
    if not totals or not whole > 0:
        raise MeasureError(f"the noise file holds no device of {instance}")

    covered = 0.0
    for source in sources:
        if source.path not in totals:
            raise MeasureError(f"the noise file holds no {source.path}")
        if source.kind == "res":
            covered += totals[source.path]
        else:
            mechanisms = parts.get(source.path)
            if not mechanisms:
                raise MeasureError(f"the noise file holds no mechanisms of {source.path}")
            covered += sum(mechanisms.get(name, 0.0) for name in BASE_MECHANISMS)
    shares = {path: power / whole for path, power in totals.items()}
    return covered / whole, shares


def largest(shares, count):
    """The count largest shares as [(path, share)], largest first."""
    return sorted(shares.items(), key=lambda item: (-item[1], item[0]))[:count]


# ----------------------------------------------------------------------------
# Crossings and jitter
# ----------------------------------------------------------------------------

def crossings(time, signal):
    """Zero crossings of signal as (times, directions), +1 rising and -1 falling."""
    check_time(time)
    if signal.shape != time.shape:
        raise MeasureError("signal and time differ in length")
    above = signal >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 - v0 * (t1 - t0) / (v1 - v0)
    directions = np.where(v1 > v0, 1, -1)
    return times, directions


def crossing_offsets(reference, test, start):
    """Time of each test crossing less the reference's, from start on.

    reference and test are (times, directions). Each reference crossing
    after start is paired with the nearest test crossing, which must run the
    same way and lie within a quarter of the reference's mean crossing
    spacing; the last reference crossing is dropped when the test record
    ends before it can be paired.
    """
    ref_times, ref_directions = reference
    test_times, test_directions = test
    if ref_times.size < 3 or test_times.size < 3:
        raise MeasureError("too few crossings to pair")
    spacing = float(np.mean(np.diff(ref_times)))
    limit = spacing / 4

    chosen = np.nonzero(ref_times >= start)[0]
    if chosen.size == 0:
        raise MeasureError(f"no reference crossing after {start:.4g} s")
    offsets = []
    for index in chosen:
        time = ref_times[index]
        if time > test_times[-1] + limit:
            break
        nearest = int(np.argmin(np.abs(test_times - time)))
        offset = test_times[nearest] - time
        if abs(offset) > limit or test_directions[nearest] != ref_directions[index]:
            raise MeasureError(f"the crossing at {time * 1e9:.4f} ns has no partner within "
                               f"{limit * 1e12:.2f} ps running the same way; the records "
                               "do not divide in the same phase")
        offsets.append(offset)
    return np.array(offsets)


def jitter(offsets, minimum=MIN_CROSSINGS):
    """RMS crossing-time difference about its mean, seconds."""
    if offsets.size < minimum:
        raise MeasureError(f"only {offsets.size} paired crossings, {minimum} needed")
    return float(np.std(offsets))


def floor_dbc_hz(sigma, f0):
    """Added phase-noise floor L = 4 pi^2 f0 sigma^2, in dBc/Hz."""
    if not f0 > 0:
        raise MeasureError(f"output frequency {f0} Hz is not positive")
    if not sigma > 0:
        raise MeasureError(f"jitter {sigma} s is not positive")
    return 10 * math.log10(4 * math.pi ** 2 * f0 * sigma ** 2)
