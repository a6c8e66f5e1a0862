# ----------------------------------------------------------------------------
# test_model_log.py  the model AC deck's log: one failed operating point a retry
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import lockdeck
from benches.rfdmeas import MeasureError
from model import model_bench

CASE = Path(__file__).resolve().parent / "cases" / "model_ac_retry.log"


def check(text):
    return lockdeck.check_log(text, model_bench.RETRY_LINE)


def test_one_retry_answers_one_failed_point():
    assert check(CASE.read_text()) == 1


def test_a_clean_log_has_no_retry():
    assert check("No. of Data Rows : 1\n") == 0


def test_a_failed_point_without_its_retry_fails():
    text = CASE.read_text().replace("model_ac: retry:", "model_ac: note:")
    with pytest.raises(MeasureError, match="Transient op failed"):
        check(text)


def test_the_retry_log_fails_a_deck_without_retries():
    with pytest.raises(MeasureError, match="Transient op failed"):
        lockdeck.check_log(CASE.read_text())


def test_two_failed_points_against_one_retry_fail():
    text = CASE.read_text()
    text += "Error: The operating point could not be simulated successfully.\n"
    with pytest.raises(MeasureError, match="2 failed operating points against 1"):
        check(text)


def test_a_retry_without_a_failed_point_fails():
    text = CASE.read_text() + "model_ac: retry: offset 0.1 at gmin 1e-13\n"
    with pytest.raises(MeasureError, match="1 failed operating points against 2"):
        check(text)


@pytest.mark.parametrize("line", ["Error: no such vector ldp",
                                  "Error: unable to open model_gain.txt",
                                  "Fatal error: out of memory"])
def test_any_other_error_fails_even_beside_a_retry(line):
    with pytest.raises(MeasureError, match=line.split(": ", 1)[1]):
        check(CASE.read_text() + line + "\n")


def test_the_deck_giving_up_fails():
    text = "Error: model_ac: no operating point at offset 0.09\n"
    with pytest.raises(MeasureError, match="no operating point"):
        check(text)


def test_an_empty_log_is_not_a_pass_of_the_deck(tmp_path):
    # an empty log has no error, so the deck's own output files decide
    assert check("") == 0
    with pytest.raises(model_bench.ModelError):
        model_bench.rfdmodel.read_blocks(tmp_path)
