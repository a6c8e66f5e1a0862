# ----------------------------------------------------------------------------
# test_startup.py  start-up cycles and delay on synthetic records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import lock_post
from benches import lockdeck
from benches import rfdmeas as meas
from model import model_bench
from model.rfdmodel import ModelError

FIN = 40e9
T_IN = 1 / FIN
T_OUT = 2 / FIN
START = 57 * T_IN


def sampled(stop, per_input_period=50):
    return np.arange(int(round(stop / T_IN * per_input_period)) + 1) * (T_IN / per_input_period)


def split(diff):
    return 2.4 + diff / 2, 2.4 - diff / 2


def divided(time, start=START, amplitude=0.4):
    return amplitude * np.sin(2 * np.pi * (time - start) / T_OUT)


def cycles_of(time, diff, start=0.0):
    outp, outn = split(diff)
    return meas.startup_cycles(time, outp, outn, FIN, start)


# ----------------------------------------------------------------------------
# Start-up cycles
# ----------------------------------------------------------------------------

def test_feedthrough_at_fin_is_not_division():
    time = sampled(START + 60 * T_OUT)
    diff = np.where(time < START, 0.005 * np.sin(2 * np.pi * FIN * time), divided(time))
    assert cycles_of(time, diff) == pytest.approx(57.0, abs=0.02)


def test_small_regular_output_is_not_division():
    # 60 mVpp at the right period, then 800 mVpp from START
    time = sampled(START + 60 * T_OUT)
    diff = np.where(time < START, divided(time, amplitude=0.03), divided(time))
    assert cycles_of(time, diff) == pytest.approx(57.0, abs=0.02)


def test_cycles_count_from_the_given_start():
    time = sampled(START + 60 * T_OUT)
    diff = np.where(time < START, -0.001, divided(time))
    assert cycles_of(time, diff, start=20 * T_IN) == pytest.approx(37.0, abs=0.02)


def test_a_late_phase_step_moves_the_start():
    # a quarter output period of phase lost at 95.5 input periods makes one
    # period 1.25 long; division counts from the crossing after it
    step = 95.5 * T_IN
    time = sampled(step + 60 * T_OUT)
    diff = np.where(time < step, divided(time), divided(time, start=START + T_OUT / 4))
    diff = np.where(time < START, 0.0, diff)
    expected = (START + T_OUT / 4 + 20 * T_OUT) / T_IN
    assert cycles_of(time, diff) == pytest.approx(expected, abs=0.02)


def test_too_few_dividing_periods_fail():
    time = sampled(START + 30 * T_OUT)
    diff = np.where(time < START, 0.0, divided(time))
    with pytest.raises(meas.MeasureError):
        cycles_of(time, diff)


def test_output_at_fin_never_divides():
    time = sampled(100 * T_OUT)
    with pytest.raises(meas.MeasureError):
        cycles_of(time, 0.4 * np.sin(2 * np.pi * FIN * time))


def test_start_outside_the_record_fails():
    time = sampled(START + 60 * T_OUT)
    with pytest.raises(meas.MeasureError):
        cycles_of(time, divided(time), start=-1e-9)


def test_time_going_back_fails():
    time = sampled(START + 60 * T_OUT)
    time[100] = time[98]
    with pytest.raises(meas.MeasureError):
        cycles_of(time, divided(time))


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def trapezoid(time, delay, skew):
    """Rising crossings at delay + k T_OUT, falling ones T_IN + skew after each."""
    ramp = 1e-12
    points, values = [], []
    for cycle in range(-1, int(time[-1] / T_OUT) + 2):
        rise = delay + cycle * T_OUT
        fall = rise + T_IN + skew
        points += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
        values += [-0.4, 0.4, 0.4, -0.4]
    return np.interp(time, points, values)


def delay_of(delay, swap_input=False, swap_output=False, skew=0.0):
    time = sampled(100 * T_IN)
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    wave = trapezoid(time, delay, skew)
    inp, inn = split(-vin if swap_input else vin)
    outp, outn = split(-wave if swap_output else wave)
    window = (10 * T_IN, 90 * T_IN)
    return meas.output_delay(time, inp, inn, outp, outn, FIN, window)


@pytest.mark.parametrize("delay", [7e-12, 19e-12, 24.8e-12])
def test_known_delay(delay):
    assert delay_of(delay) == pytest.approx(delay, abs=0.05e-12)


def test_delay_is_taken_modulo_the_input_period():
    assert delay_of(7e-12 + T_IN) == pytest.approx(7e-12, abs=0.05e-12)


def test_either_output_phase_gives_the_same_delay():
    assert delay_of(7e-12, swap_output=True) == pytest.approx(7e-12, abs=0.05e-12)


def test_swapped_input_moves_the_delay_by_half_an_input_period():
    assert delay_of(7e-12, swap_input=True) == pytest.approx(7e-12 + T_IN / 2, abs=0.05e-12)


def test_both_output_crossings_count():
    # falling crossings 2 ps late move the mean by 1 ps
    assert delay_of(7e-12, skew=2e-12) == pytest.approx(8e-12, abs=0.1e-12)


def test_still_output_fails():
    time = sampled(100 * T_IN)
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    inp, inn = split(vin)
    outp, outn = split(np.full(time.size, 0.3))
    with pytest.raises(meas.MeasureError):
        meas.output_delay(time, inp, inn, outp, outn, FIN, (10 * T_IN, 90 * T_IN))


def test_delay_window_outside_the_record_fails():
    time = sampled(100 * T_IN)
    wave = np.sin(2 * np.pi * FIN * time)
    with pytest.raises(meas.MeasureError):
        meas.output_delay(time, wave, -wave, wave, -wave, FIN, (10 * T_IN, 120 * T_IN))


# ----------------------------------------------------------------------------
# Lock post script
# ----------------------------------------------------------------------------

def lock_table(diff, time, columns=("time", "inp", "inn", "outp", "outn")):
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    outp, outn = split(diff)
    values = {"time": time, "inp": 1.0 + vin / 2, "inn": 1.0 - vin / 2, "outp": outp,
              "outn": outn}
    text = " ".join(columns) + "\n" + "\n".join(
        " ".join(f"{values[name][row]:.12e}" for name in columns) for row in range(time.size))
    return meas.parse_table(text, "lock.txt")


def test_lock_post_prints_start_and_delay():
    # division from 7 ps after the rising input crossing at 57 input periods
    begin = START + 7e-12
    time = sampled(begin + 60 * T_OUT)
    diff = np.where(time < begin, -0.001, divided(time, start=begin))
    figures, notes = lock_post.startup_figures(lock_table(diff, time), FIN,
                                               (begin + 10 * T_OUT, begin + 50 * T_OUT))
    assert notes == []
    assert figures["start_cycles"] == pytest.approx(57.28, abs=0.02)
    assert figures["delay_ps"] == pytest.approx(7.0, abs=0.05)


def test_lock_post_notes_a_record_that_does_not_divide():
    time = sampled(100 * T_OUT)
    diff = 0.4 * np.sin(2 * np.pi * FIN * time)
    figures, notes = lock_post.startup_figures(lock_table(diff, time), FIN,
                                               (10 * T_OUT, 50 * T_OUT))
    assert figures == {}
    assert "not measured" in notes[0]


def test_lock_post_without_the_input_columns_fails():
    time = sampled(START + 60 * T_OUT)
    table = lock_table(divided(time), time, columns=("time", "outp", "outn"))
    with pytest.raises(meas.MeasureError):
        lock_post.startup_figures(table, FIN, (START, START + 40 * T_OUT))


# ----------------------------------------------------------------------------
# Records of the model testbench's own runs
# ----------------------------------------------------------------------------

def write_record(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def lock_record(folder, diff, time):
    vin = 0.2 * np.sin(2 * np.pi * FIN * time)
    outp, outn = split(diff)
    write_record(folder / "lock.txt", {"time": time, "inp": 1.0 + vin / 2,
                                       "inn": 1.0 - vin / 2, "outp": outp, "outn": outn})


def test_lock_record_gives_start_and_delay(tmp_path):
    begin = START + 7e-12
    time = sampled(begin + 60 * T_OUT)
    lock_record(tmp_path, np.where(time < begin, -0.001, divided(time, start=begin)), time)
    figures = lockdeck.read_startup(tmp_path, FIN)
    assert figures["start_cycles"] == pytest.approx(57.28, abs=0.02)
    assert figures["delay_ps"] == pytest.approx(7.0, abs=0.05)


def test_lock_record_that_does_not_divide_fails(tmp_path):
    time = sampled(100 * T_OUT)
    lock_record(tmp_path, 0.4 * np.sin(2 * np.pi * FIN * time), time)
    with pytest.raises(meas.MeasureError, match="does not divide"):
        lockdeck.read_startup(tmp_path, FIN)


def test_missing_or_garbled_lock_record_fails(tmp_path):
    with pytest.raises(meas.MeasureError, match="missing"):
        lockdeck.read_startup(tmp_path, FIN)
    time = sampled(START + 60 * T_OUT)
    lock_record(tmp_path, divided(time), time)
    text = (tmp_path / "lock.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "lock.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(meas.MeasureError, match="garbled"):
        lockdeck.read_startup(tmp_path, FIN)


RELEASE = 20 * T_IN


def pd_record(folder, diff, time, release_line=".param release = 0.5n"):
    (folder / "pd.sp").write_text(f"RFD2 power-down testbench\n{release_line}\n.end\n")
    outp, outn = split(diff)
    write_record(folder / "pd.txt", {"time": time, "outp": outp, "outn": outn,
                                     "isupply": np.zeros(time.size)})


def test_power_down_record_gives_the_cycles_from_release(tmp_path):
    # division from 57 input periods, 37 after the release at 20
    time = sampled(START + 60 * T_OUT)
    pd_record(tmp_path, np.where(time < START, -0.001, divided(time)), time)
    figures = lockdeck.read_release(tmp_path, FIN)
    assert figures["release_cycles"] == pytest.approx(37.0, abs=0.02)


def test_release_is_read_from_the_deck_that_ran(tmp_path):
    time = sampled(START + 60 * T_OUT)
    pd_record(tmp_path, np.where(time < START, -0.001, divided(time)), time,
              release_line=".param release = 1n")
    figures = lockdeck.read_release(tmp_path, FIN)
    assert figures["release_cycles"] == pytest.approx(57.0 - 40.0, abs=0.02)


def test_power_down_record_that_does_not_divide_fails(tmp_path):
    time = sampled(START + 60 * T_OUT)
    pd_record(tmp_path, np.full(time.size, -0.001), time)
    with pytest.raises(meas.MeasureError, match="does not divide"):
        lockdeck.read_release(tmp_path, FIN)


def test_missing_power_down_record_or_deck_fails(tmp_path):
    time = sampled(START + 60 * T_OUT)
    pd_record(tmp_path, divided(time), time)
    (tmp_path / "pd.txt").unlink()
    with pytest.raises(meas.MeasureError, match="missing"):
        lockdeck.read_release(tmp_path, FIN)
    pd_record(tmp_path, divided(time), time)
    (tmp_path / "pd.sp").unlink()
    with pytest.raises(meas.MeasureError, match="missing"):
        lockdeck.read_release(tmp_path, FIN)


# ----------------------------------------------------------------------------
# The model testbench's choice of figures
# ----------------------------------------------------------------------------

FINS = model_bench.STARTUP_FINS


def lock_figures(starts, delays_ps):
    return {fin: {"start_cycles": start, "delay_ps": delay}
            for fin, start, delay in zip(FINS, starts, delays_ps)}


@pytest.mark.parametrize("starts", [(2.2, 4.25, 2.1), (4.25, 2.2, 2.1), (2.1, 2.2, 4.25)])
def test_start_is_the_worst_of_the_lock_runs(starts):
    startup = model_bench.startup_of(lock_figures(starts, (5.7, 6.1, 6.2)),
                                     {"release_cycles": 390.3})
    assert startup.start_cycles == 4.25
    assert startup.start_fin == FINS[starts.index(4.25)]


@pytest.mark.parametrize("delays", [(5.7, 6.1, 6.2), (6.2, 6.1, 5.7)])
def test_delay_and_release_are_those_at_40_ghz(delays):
    startup = model_bench.startup_of(lock_figures((2.2, 4.25, 2.1), delays),
                                     {"release_cycles": 390.3, "phase_drift_deg": 0.1})
    assert startup.delay_s == pytest.approx(6.1e-12)
    assert startup.release_cycles == 390.3


@pytest.mark.parametrize("lock, pd", [
    (lock_figures((2.2, 4.25), (5.7, 6.1)) | {40.5e9: {"delay_ps": 6.2}}, {"release_cycles": 390.3}),
    (lock_figures((2.2, 4.25, 2.1), (5.7, 6.1, 6.2)), {"pd_supply_ua": 0.6}),
    (lock_figures((2.2, float("nan"), 2.1), (5.7, 6.1, 6.2)), {"release_cycles": 390.3}),
    (lock_figures((2.2, 4.25, 2.1), (5.7, "6.1x", 6.2)), {"release_cycles": 390.3}),
])
def test_missing_or_garbled_figure_fails(lock, pd):
    with pytest.raises(ModelError):
        model_bench.startup_of(lock, pd)


def test_reader_failure_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lockdeck, "deck_point", lambda *args: (
        lockdeck.Run("", 1.0, 0), "lock deck, rfd_div2 at 38 GHz, -10 dBm"))
    with pytest.raises(ModelError, match="lock deck, rfd_div2 at 38 GHz.*lock.txt is missing"):
        model_bench.transistor_run(tmp_path, lockdeck.DECK, "lock.txt",
                                   lockdeck.read_startup, 38e9)


def stand_in_runs(monkeypatch, failing=None):
    def transistor_run(folder, deck, record, read, fin):
        if (deck.stem, fin) == failing:
            raise meas.MeasureError(f"{deck.stem} deck at {fin / 1e9:g} GHz: ngspice failed")
        if deck == lockdeck.PD_DECK:
            return {"release_cycles": 265.1}, 30.0
        return {"start_cycles": 2.0 + fin / 1e12, "delay_ps": fin / 1e10}, 10.0
    monkeypatch.setattr(model_bench, "transistor_run", transistor_run)
    monkeypatch.setattr(model_bench, "block_runs",
                        lambda folder: ("blocks", lockdeck.Run("", 70.0, 0)))


def test_all_runs_give_the_startup(tmp_path, monkeypatch):
    stand_in_runs(monkeypatch)
    data, startup, ac_cpu_s = model_bench.run_all(tmp_path)
    assert data == "blocks"
    assert startup.start_cycles == pytest.approx(2.0405)
    assert startup.release_cycles == 265.1
    assert startup.delay_s == pytest.approx(4e-12)
    assert (startup.cpu_s, ac_cpu_s) == (60.0, 70.0)


@pytest.mark.parametrize("failing", [("pd", 40e9), ("lock", 38e9), ("lock", 40.5e9)])
def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch, failing):
    stand_in_runs(monkeypatch, failing)
    with pytest.raises(meas.MeasureError, match="ngspice failed"):
        model_bench.run_all(tmp_path)
