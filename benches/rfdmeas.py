# ----------------------------------------------------------------------------
# rfdmeas.py  measurement arithmetic for the divider testbenches
# ----------------------------------------------------------------------------

import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Limits of the specification that decide whether a record shows division
DIVIDING_DRIFT_DEG  = 5.0
DIVIDING_SWING_MVPP = 300.0

LOCK_CROSSINGS      = 41
LOCK_MIN_SWING_V    = 0.1
START_TOLERANCE     = 0.05
LOCK_DECAY_RATIO    = 0.9
LOCK_DECAY_CYCLES   = 10
MIN_POINTS_PER_T    = 8
KICK_SETTLE_S       = 1e-9
PD_IDLE_SPAN_S      = 1e-9

LOOP_CASES = ("dm_bal", "cm_bal", "dm_pos", "cm_pos", "dm_neg", "cm_neg")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, name, columns, rows):
        self.name = name
        self.columns = columns
        self.rows = rows

    def __contains__(self, key):
        return key.lower() in self.columns

    def __getitem__(self, key):
        try:
            return self.columns[key.lower()]
        except KeyError:
            raise MeasureError(f"{self.name} has no column '{key}'") from None

    def real(self, key):
        values = self[key]
        if np.iscomplexobj(values):
            raise MeasureError(f"column '{key}' of {self.name} is complex")
        return values

    def complex(self, key):
        values = self[key]
        if not np.iscomplexobj(values):
            raise MeasureError(f"column '{key}' of {self.name} is not complex")
        return values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_table(text, name):
    """Parse ngspice wrdata output written with wr_singlescale and wr_vecnames.

    The first column is the plot's scale. In an AC file (scale 'frequency')
    a complex vector takes two adjacent columns of the same name, real part
    first. A name repeated elsewhere must repeat the same data, as the scale
    does when a deck writes 'all'.
    """
    lines = text.splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{name} is empty")

    header = [token.lower() for token in lines[0].split()]
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{name} has no header line of vector names")

    layout = []
    is_ac = header[0] == "frequency"
    index = 0
    while index < len(header):
        pair = (is_ac and index > 0 and index + 1 < len(header)
                and header[index + 1] == header[index])
        layout.append((header[index], index, pair))
        index += 2 if pair else 1

    body = "\n".join(lines[1:])
    if not body.strip():
        raise MeasureError(f"{name} has no data rows")
    try:
        data = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError as error:
        reason = " ".join(str(error).split())
        raise MeasureError(f"{name} has a garbled line ({reason})") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"{name} rows have {data.shape[1]} fields, "
                           f"its header names {len(header)}")
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasureError(f"{name} has a non-finite value in data row {bad[0] + 1}")

    columns = {}
    for column, start, pair in layout:
        values = data[:, start] + 1j * data[:, start + 1] if pair else data[:, start]
        if column in columns:
            if np.array_equal(columns[column], values):
                continue
            raise MeasureError(f"{name} holds two different columns named '{column}'")
        columns[column] = values
    return Table(name, columns, data.shape[0])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None
    return parse_table(text, path.name)


# ----------------------------------------------------------------------------
# Environment and output
# ----------------------------------------------------------------------------

def run_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def env_float(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise MeasureError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def input_frequency():
    fin = env_float("SIGNOFF_FIN")
    if fin <= 0:
        raise MeasureError(f"SIGNOFF_FIN must be positive, not {fin}")
    return fin


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time in seconds: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite time: {text!r}")
    return value


def report(figures, notes=()):
    for note in notes:
        print(note.replace("=", ":"))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")


def run_command(main):
    """Run a post script, turning every failure into one stderr line and exit 1."""
    program = Path(sys.argv[0]).name
    try:
        main()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"{program}: internal error, {type(error).__name__}: {error}",
              file=sys.stderr)
        sys.exit(1)


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def check_time(time):
    if time.size < 2:
        raise MeasureError(f"too few points ({time.size})")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")


def rising_crossings(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def _span(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((edges[:1], signal[inside], edges[1:])))


def peak_to_peak(time, signal, start, stop):
    _, values = _span(time, signal, start, stop)
    return float(values.max() - values.min())


def time_mean(time, signal, start, stop):
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"record does not cover {start:.4g} s to {stop:.4g} s")
    span_time, values = _span(time, signal, start, stop)
    return float(np.trapezoid(values, span_time) / (stop - start))


# ----------------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------------

def lock_figures(time, outp, outn, fin, isupply=None):
    """Division figures of one transient record.

    Returns (figures, notes, window). A record that does not show division
    gets phase_drift_deg 360 and period_error_pct 100, with the reason in
    notes; swing and supply are still measured.
    """
    check_time(time)
    period = 2.0 / fin
    diff = outp - outn
    notes = []

    edges = rising_crossings(time, diff)
    dividing = edges.size >= LOCK_CROSSINGS
    if dividing:
        edges = edges[-LOCK_CROSSINGS:]
        start, stop = float(edges[0]), float(edges[-1])
    else:
        stop = float(time[-1])
        start = stop - (LOCK_CROSSINGS - 1) * period
        if start < time[0]:
            raise MeasureError("record is shorter than 40 output periods")
        notes.append(f"only {edges.size} rising crossings of outp - outn, "
                     f"{LOCK_CROSSINGS} needed")

    samples = np.count_nonzero((time >= start) & (time <= stop))
    if samples < MIN_POINTS_PER_T * (LOCK_CROSSINGS - 1):
        raise MeasureError(f"too few points ({samples}) in the lock window")

    swing = peak_to_peak(time, diff, start, stop)
    if dividing and swing < LOCK_MIN_SWING_V:
        dividing = False
        notes.append(f"output swing {1000 * swing:.1f} mVpp is below "
                     f"{1000 * LOCK_MIN_SWING_V:.0f} mVpp")
    if dividing:
        span = min(LOCK_DECAY_CYCLES * period, stop - start)
        first = peak_to_peak(time, diff, start, start + span)
        last = peak_to_peak(time, diff, stop - span, stop)
        if last < LOCK_DECAY_RATIO * first:
            dividing = False
            notes.append(f"output decays from {1000 * first:.1f} to "
                         f"{1000 * last:.1f} mVpp over the window")

    if dividing:
        count = np.arange(LOCK_CROSSINGS)
        phase = 360.0 * (edges - edges[0] - count * period) / period
        drift = float(phase.max() - phase.min())
        mean_period = (edges[-1] - edges[0]) / (LOCK_CROSSINGS - 1)
        period_error = float(100.0 * abs(mean_period - period) / period)
    else:
        drift, period_error = 360.0, 100.0

    figures = {
        "phase_drift_deg":  drift,
        "period_error_pct": period_error,
        "swing_mvpp":       1000.0 * swing,
    }
    if isupply is not None:
        figures["supply_ma"] = 1000.0 * time_mean(time, isupply, start, stop)
    return figures, notes, (start, stop)


def is_dividing(figures):
    return (figures["phase_drift_deg"] <= DIVIDING_DRIFT_DEG
            and figures["swing_mvpp"] >= DIVIDING_SWING_MVPP)


# ----------------------------------------------------------------------------
# Start-up and delay
# ----------------------------------------------------------------------------

def startup_cycles(time, outp, outn, fin, start):
    """Input cycles from start until the output divides.

    The output divides from the first rising crossing of outp - outn after
    start from which on every output period, rising crossing to rising
    crossing, is within 5% of 2/fin and swings at least 100 mVpp. That run of
    periods must last to the end of the record and hold the 40 periods of
    the lock window.
    """
    check_time(time)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s is outside the record")
    diff = outp - outn
    edges = rising_crossings(time, diff)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError("no output periods after the start")

    period = 2.0 / fin
    good = np.abs(np.diff(edges) / period - 1.0) <= START_TOLERANCE
    low, high = np.searchsorted(time, edges[:-1]), np.searchsorted(time, edges[1:])
    for index in np.nonzero(good)[0]:
        values = diff[low[index]:high[index] + 1]
        good[index] = values.max() - values.min() >= LOCK_MIN_SWING_V

    failing = np.nonzero(~good)[0]
    first = int(failing[-1]) + 1 if failing.size else 0
    if good.size - first < LOCK_CROSSINGS - 1:
        raise MeasureError(f"the output divides for only {good.size - first} periods at the "
                           f"end of the record, {LOCK_CROSSINGS - 1} needed")
    return float((edges[first] - start) * fin)


def _mean_phase(times, fin):
    """Circular mean of the times as a phase of the input, in cycles from 0 to 1."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * fin * times)))
    return float(angle / (2 * np.pi) % 1.0)


def output_delay(time, inp, inn, outp, outn, fin, window):
    """Rising input crossing to output crossing, modulo the input period.

    The input is inp - inn at the pins, the output outp - outn, and both of
    its crossings count. The divider locks in either of two phases one input
    period apart, so only the delay modulo the input period is defined. The
    crossings are averaged as phases over the window.
    """
    check_time(time)
    start, stop = window
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the delay window is outside the record")
    inside = (time >= start) & (time <= stop)
    vin, vout = (inp - inn)[inside], (outp - outn)[inside]
    span = time[inside]
    rising_in = rising_crossings(span, vin)
    out = np.concatenate((rising_crossings(span, vout), rising_crossings(span, -vout)))
    cycles = (stop - start) * fin
    if rising_in.size < 0.9 * cycles:
        raise MeasureError(f"only {rising_in.size} rising input crossings in "
                           f"{cycles:.0f} input periods")
    if out.size < 0.9 * cycles:
        raise MeasureError(f"only {out.size} output crossings in {cycles:.0f} input periods")
    lag = (_mean_phase(out, fin) - _mean_phase(rising_in, fin)) % 1.0
    return float(lag / fin)


# ----------------------------------------------------------------------------
# Kick, levels and power-down
# ----------------------------------------------------------------------------

def kick_residual(time, outp, outn, kick):
    check_time(time)
    start = kick + KICK_SETTLE_S
    if time[-1] <= start:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before kick + 1 ns")
    if start < time[0]:
        raise MeasureError("record starts after kick + 1 ns")
    _, values = _span(time, outp - outn, start, float(time[-1]))
    return float(np.abs(values).max())


QUAD_PAIRS  = (("qbp", "xp"), ("qbp", "xn"), ("qbn", "xp"), ("qbn", "xn"))
LOWER_PAIRS = (("lbp", "ep"), ("lbn", "en"))

# Junction nodes under the names that 'save all' gives them; the core is
# the extracted netlist, flat, where the mixer's inner net ep is xmix_ep
JUNCTION_NODES = {
    "qbp": "xdut.qbp",
    "qbn": "xdut.qbn",
    "xp":  "xdut.xp",
    "xn":  "xdut.xn",
    "lbp": "xdut.lbp",
    "lbn": "xdut.lbn",
    "ep":  "xdut.xcore.xmix_ep",
    "en":  "xdut.xcore.xmix_en",
}


def worst_pair(pairs, voltage):
    """Largest base-minus-collector voltage over pairs, and the pair that holds it."""
    values = [(float(np.max(voltage(base) - voltage(collector))), f"{base}-{collector}")
              for base, collector in pairs]
    return max(values, key=lambda item: item[0])


def level_figures(table):
    if table.rows != 1:
        raise MeasureError(f"{table.name} holds {table.rows} rows, one operating point expected")

    def voltage(node):
        return table.real(node)[0]

    quad, quad_pair = worst_pair(QUAD_PAIRS, voltage)
    lower, lower_pair = worst_pair(LOWER_PAIRS, voltage)
    figures = {
        "tail_headroom_v":  float(table.real("tail")[0]),
        "vbc_quad_max_v":   quad,
        "vbc_lower_max_v":  lower,
    }
    notes = [f"worst quad pair {quad_pair}", f"worst lower pair {lower_pair}"]
    return figures, notes


def junction_figures(table, start, stop, columns=None):
    """Largest forward base-collector bias of the quad and the lower pair in a window.

    columns maps the node names of QUAD_PAIRS and LOWER_PAIRS to the
    table's own column names, where these differ.
    """
    time = table.real("time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no samples in the lock window")

    def voltage(node):
        return table.real(columns[node] if columns else node)[inside]

    quad, quad_pair = worst_pair(QUAD_PAIRS, voltage)
    lower, lower_pair = worst_pair(LOWER_PAIRS, voltage)
    figures = {
        "vbc_quad_dyn_v":   quad,
        "vbc_lower_dyn_v":  lower,
    }
    notes = [f"worst quad pair {quad_pair} in the lock window",
             f"worst lower pair {lower_pair} in the lock window"]
    return figures, notes


def dc_difference_mv(time, positive, negative, start, stop):
    """Mean of positive - negative over the window, in mV."""
    return 1000.0 * time_mean(time, positive - negative, start, stop)


def idle_supply(time, isupply, release):
    check_time(time)
    return time_mean(time, isupply, release - PD_IDLE_SPAN_S, release)


# ----------------------------------------------------------------------------
# Collector-emitter stress
# ----------------------------------------------------------------------------

_LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(.*)$", re.IGNORECASE)
_NPN_MODEL    = re.compile(r"(^|:)npn13g2\w*$", re.IGNORECASE)
GROUND_NODES  = ("0", "gnd")


def parse_listing(text):
    """Collector and emitter nodes of every npn13G2 in an expanded listing.

    ngspice prints each device of 'listing e' as 'NNN : name nodes model
    parameters'. The kit's npn13G2 is a subcircuit around one Q device,
    so 'q.xdut.x1.xq3.qnpn13g2' is reported as device 'xdut.x1.xq3'.
    Returns ({device: (collector, emitter)}, [Q devices of other models]).
    """
    devices, others = {}, []
    for line in text.splitlines():
        match = _LISTING_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        fields = match.group(2).lower().split()
        model = next((position for position, field in enumerate(fields)
                      if position >= 3 and "=" not in field and _NPN_MODEL.search(field)), None)
        if model is None:
            others.append(name)
            continue
        device = name[2:] if name.startswith("q.") else name
        device = device.removesuffix(".qnpn13g2")
        nodes = (fields[0], fields[2])
        if devices.setdefault(device, nodes) != nodes:
            raise MeasureError(f"device {device} is listed twice with different nodes")
    if not devices:
        raise MeasureError("no npn13G2 in the expanded listing")
    return devices, others


_DEVICE_COLUMN = re.compile(r"^q\.(.+)\.qnpn13g2#")


def check_coverage(table, devices):
    """Match the listing against the npn13G2 internal nodes that 'save all' keeps.

    Stderr can split a listing line in a merged log, so a device missing
    from the listing must fail here rather than drop out of the figure.
    """
    saved = {match.group(1) for match in map(_DEVICE_COLUMN.match, table.columns) if match}
    if not saved:
        raise MeasureError(f"{table.name} holds no npn13G2 internal nodes, "
                           "the deck must 'save all'")
    unlisted = sorted(saved - set(devices))
    if unlisted:
        raise MeasureError(f"npn13G2 in {table.name} but not in the listing: {' '.join(unlisted)}")
    unsaved = sorted(set(devices) - saved)
    if unsaved:
        raise MeasureError(f"listed npn13G2 not in {table.name}: {' '.join(unsaved)}")


def node_voltage(table, node):
    if node in GROUND_NODES:
        return np.zeros(table.rows)
    if node not in table:
        raise MeasureError(f"node {node} is not saved in {table.name}")
    return table.real(node)


def worst_vce(table, devices, start, stop):
    time = table.real("time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("no samples in the stress window")
    worst = None
    for device, (collector, emitter) in sorted(devices.items()):
        vce = node_voltage(table, collector)[inside] - node_voltage(table, emitter)[inside]
        peak = float(vce.max())
        if worst is None or peak > worst[0]:
            worst = (peak, device)
    return worst


# ----------------------------------------------------------------------------
# Loop gain (Tian probe)
# ----------------------------------------------------------------------------
# Each half of the loop has a 0 V source vt from x (+) to fb (-) in series
# with the loop, and a 0 A source it from ground into x. Per case there are
# two AC runs:
#   voltage run  vt ac 1, it ac 0
#   current run  vt ac 0, it ac 1
# The deck writes, as complex vectors,
#   a  probe current in the current run
#   b  probe current in the voltage run
#   c  v(x) in the current run
#   d  v(x) in the voltage run
# where the probe current flows from fb through vt into x, which is -i(vt)
# in ngspice's sign. The n half is driven with sign -1 (DM) or +1 (CM) and
# each letter is (p + sign * n) / 2. Then
#   T = (2 (a d - b c) - a + d) / (2 (b c - a d) + a - d + 1)
# is the return ratio, positive at low frequency for negative feedback, so the
# closed loop fails where 1 + T = 0.

def tian_loop_gain(a, b, c, d):
    delta = a * d - b * c
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (2 * delta - a + d) / (1 - 2 * delta + a - d)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    return gain


def margins(freq, gain):
    """Every unity-gain crossing as (frequency, phase margin in degrees).

    The margin is 180 - |arg T| with arg T unwrapped from the lowest
    frequency. Crossing frequency and phase are interpolated linearly
    against log f, the magnitude in log |T|.
    """
    level = np.log(np.abs(gain))
    if level[-1] >= 0:
        raise MeasureError("|T| is above 1 at the top of the sweep, extend the sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_freq = np.log(freq)
    found = []
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossing = math.exp(log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((crossing, 180.0 - abs(angle)))
    return found


def low_frequency_gain(table, case):
    """|T| of one loop case at the lowest frequency of the sweep."""
    letters = [table.complex(f"{case}_{letter}") for letter in "abcd"]
    return float(abs(tian_loop_gain(*letters)[0]))


def corner_frequency(freq, response):
    """First frequency at which |response| falls 3 dB below its value at the
    lowest frequency, interpolated in log |H| against log f."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    with np.errstate(divide="ignore", invalid="ignore"):
        level = np.log(np.abs(response))
    if not np.all(np.isfinite(level)):
        raise MeasureError("response has a zero or non-finite point")
    level = level - level[0] + 0.5 * math.log(2.0)
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB inside the sweep")
    index = below[0]
    share = level[index - 1] / (level[index - 1] - level[index])
    log_freq = np.log(freq)
    return math.exp(log_freq[index - 1] + share * (log_freq[index] - log_freq[index - 1]))


def loop_figures(table):
    freq = table.real("frequency")
    if freq.size < 3:
        raise MeasureError(f"too few points ({freq.size})")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")

    results, notes = {}, []
    for case in LOOP_CASES:
        letters = [table.complex(f"{case}_{letter}") for letter in "abcd"]
        found = margins(freq, tian_loop_gain(*letters))
        if found:
            crossing, margin = min(found, key=lambda item: item[1])
            results[case] = (margin, crossing)
            notes.append(f"{case}  margin {margin:.2f} deg at {crossing / 1e9:.3f} GHz")
        else:
            results[case] = (180.0, None)
            notes.append(f"{case}  no crossover, |T| stays below 1, margin taken as 180 deg")

    worst = min(LOOP_CASES, key=lambda case: results[case][0])
    margin, crossing = results[worst]
    figures = {"phase_margin_deg": margin}
    if crossing is None:
        notes.append("no case reaches unity loop gain, crossover_ghz is not defined")
    else:
        figures["crossover_ghz"] = crossing / 1e9
    notes.append(f"worst case {worst}")
    return figures, notes


# ----------------------------------------------------------------------------
# Input return loss
# ----------------------------------------------------------------------------

PORT_OHM        = 100.0
BAND_HZ         = (38e9, 40.5e9)
FREQ_TOLERANCE  = 1e-6
# An exact match reads as this level, so that the figure stays finite
FLOOR_DB        = -200.0


def port_impedance(voltage, current):
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise MeasureError("port voltage and current differ in length")
    if np.any(current == 0):
        raise MeasureError("port current is zero")
    impedance = voltage / current
    if not np.all(np.isfinite(impedance)):
        raise MeasureError("port impedance is not finite")
    return impedance


def reflection(impedance, reference=PORT_OHM):
    """Reflection coefficient of impedance against a real reference."""
    impedance = np.asarray(impedance, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        gamma = (impedance - reference) / (impedance + reference)
    if not np.all(np.isfinite(gamma)):
        raise MeasureError("reflection is not finite")
    return gamma


def level_db(gamma):
    magnitude = np.abs(np.asarray(gamma, dtype=complex))
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(magnitude)
    return np.maximum(level, FLOOR_DB)


def check_frequency(freq, values):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if np.shape(values) != freq.shape:
        raise MeasureError("frequency and values differ in length")
    return freq


def sample_index(freq, target):
    """Index of the sample at target, within FREQ_TOLERANCE of it."""
    freq = np.asarray(freq, dtype=float)
    if target < freq[0] * (1 - FREQ_TOLERANCE) or target > freq[-1] * (1 + FREQ_TOLERANCE):
        raise MeasureError(f"sweep from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
                           f"does not reach {target / 1e9:g} GHz")
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > FREQ_TOLERANCE * target:
        raise MeasureError(f"no sample point at {target / 1e9:g} GHz")
    return index


def value_at(freq, values, target):
    freq = check_frequency(freq, values)
    return float(np.asarray(values)[sample_index(freq, target)])


def worst_over_band(freq, values, low, high):
    """Largest value from low to high inclusive, and its frequency.

    Both band edges must be sample points of the sweep.
    """
    freq = check_frequency(freq, values)
    if not low < high:
        raise MeasureError(f"empty band {low / 1e9:g} to {high / 1e9:g} GHz")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("values are not finite")
    first, last = sample_index(freq, low), sample_index(freq, high)
    worst = first + int(np.argmax(values[first:last + 1]))
    return float(values[worst]), float(freq[worst])


def return_loss_curve(table):
    """Frequency and |S11| in dB of the port's vport and iport columns."""
    freq = table.real("frequency")
    impedance = port_impedance(table.complex("vport"), table.complex("iport"))
    return freq, level_db(reflection(impedance))


def return_loss_figures(table, band=BAND_HZ):
    freq, level = return_loss_curve(table)
    low, high = band
    worst, at = worst_over_band(freq, level, low, high)
    figures = {
        "return_loss_db":       worst,
        "return_loss_38g_db":   value_at(freq, level, 38e9),
        "return_loss_40g5_db":  value_at(freq, level, 40.5e9),
    }
    notes = [f"worst |S11| in {low / 1e9:g} to {high / 1e9:g} GHz at {at / 1e9:.2f} GHz"]
    return figures, notes


# ----------------------------------------------------------------------------
# Servo noise and quad-base phase sensitivity
# ----------------------------------------------------------------------------

def spot_density(freq, density, at):
    """Noise density at frequency at, interpolated in log density against log f."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or density.shape != freq.shape:
        raise MeasureError("the spectrum needs two points or more, one density a frequency")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("the spectrum has a zero or negative density")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def noise_share(spectrum, names, total="onoise_spectrum"):
    """Share of the output noise power that the named generators carry.

    spectrum maps ngspice's noise vector names to densities at one
    frequency. A generator that makes no noise fails, since a kit resistor
    or device without noise would leave the figure low without a sign.
    """
    if total not in spectrum:
        raise MeasureError(f"the noise file holds no {total}")
    whole = spectrum[total]
    if not whole > 0:
        raise MeasureError(f"{total} is {whole}, not positive")
    power = 0.0
    for name in names:
        if name not in spectrum:
            raise MeasureError(f"the noise file holds no {name}")
        if not spectrum[name] > 0:
            raise MeasureError(f"{name} makes no noise")
        power += spectrum[name] ** 2
    return power / whole ** 2


def lock_phase_deg(table, fin):
    """Mean phase of the fin/2 output against the input over the lock window.

    The phase is -180 fin t in degrees of the output, t the delay from
    output_delay, so a later output has a lower phase. The delay is known
    modulo the input period, the phase modulo 180 degrees. A record that
    does not divide fails.
    """
    time, outp, outn = table.real("time"), table.real("outp"), table.real("outn")
    figures, notes, window = lock_figures(time, outp, outn, fin)
    if not is_dividing(figures):
        reason = "; ".join(notes) or (f"drift {figures['phase_drift_deg']:.3g} deg, "
                                      f"swing {figures['swing_mvpp']:.1f} mVpp")
        raise MeasureError(f"the record does not divide ({reason})")
    delay = output_delay(time, table.real("inp"), table.real("inn"), outp, outn, fin, window)
    return -180.0 * fin * delay


def phase_step(start, end):
    """end - start in degrees of the output, wrapped into -90 to 90."""
    return float((end - start + 90.0) % 180.0 - 90.0)


def phase_slopes(zero, plus, minus, step_mv):
    """Slopes in degrees per mV from the phases at 0, +step_mv and -step_mv.

    Returns (upper, lower, mean): the slope from 0 to +step_mv, the slope
    from -step_mv to 0, and their mean.
    """
    if not step_mv > 0:
        raise MeasureError(f"the offset step must be positive, not {step_mv} mV")
    upper = phase_step(zero, plus) / step_mv
    lower = phase_step(minus, zero) / step_mv
    return upper, lower, (upper + lower) / 2


def phase_noise_estimate(slope_deg_mv, density):
    """L in dBc/Hz of a density in V/rtHz through a slope in degrees per mV.

    With K in rad/V, L = 20 log10(K v) - 3.01 dB, the phase density halved
    into one sideband.
    """
    gain = abs(slope_deg_mv) * math.pi / 180.0 * 1e3
    if not gain > 0:
        raise MeasureError("the phase sensitivity is zero")
    if not density > 0:
        raise MeasureError(f"the noise density {density} V/rtHz is not positive")
    return 20.0 * math.log10(gain * density) - 10.0 * math.log10(2.0)
