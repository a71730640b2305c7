"""Short tests of the trim procedure (apc/trim.py)."""
import math

import pytest

from apc import trim


def test_known_answer_low_current_needs_higher_code():
    # 190 uA at code 16: ln(200/190)/ln(1.008) = 6.44 steps -> code 22
    assert trim.code_for(190.0, 16) == 22


def test_known_answer_high_current_needs_lower_code():
    # 212 uA: ln(200/212)/ln(1.008) = -7.31 -> code 9 (a swapped sign would give 23)
    assert trim.code_for(212.0, 16) == 9


def test_on_target_keeps_code_and_factor_two_is_rejected():
    assert trim.code_for(200.0, 16) == 16
    assert trim.code_for(200.0, 3) == 3
    with pytest.raises(trim.TrimError):
        trim.code_for(100.0, 16)      # a factor of 2 is far outside +-12 %
    with pytest.raises(trim.TrimError):
        trim.code_for(400.0, 16)


def test_codes_come_back_on_target():
    for i in (180.0, 195.0, 205.0, 220.0):
        k = trim.code_for(i, 16)
        after = i * trim.STEP ** (k - 16)
        assert abs(after / 200.0 - 1) <= (trim.STEP - 1) / 2 + 1e-9


@pytest.mark.parametrize("bad", [None, "", "nan", "inf", "-5", "0", "12..3", "abc", float("nan")])
def test_garbled_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.code_for(bad, 16)


def test_read_figure_takes_last_line_and_rejects_missing_or_garbled():
    text = "x\nimon7_ua = 190.0\nother = 3\nimon7_ua = 201.5\n"
    assert trim.read_figure(text, "imon7_ua") == pytest.approx(201.5)
    with pytest.raises(trim.TrimError):
        trim.read_figure("nothing here\n", "imon7_ua")
    with pytest.raises(trim.TrimError):
        trim.read_figure("imon7_ua = 1.2.3\n", "imon7_ua")


def test_cli_writes_raw_file_and_fails_on_garbled(tmp_path):
    log = tmp_path / "m.log"
    raw = tmp_path / "t.raw"
    log.write_text("imon7_ua = 190\n")
    assert trim.main(["--log", str(log), "--raw", str(raw)]) == 0
    assert "Values:\n 0\t22\n" in raw.read_text()
    log.write_text("imon7_ua = garbage\n")
    raw.unlink()
    assert trim.main(["--log", str(log), "--raw", str(raw)]) == 1
    assert not raw.exists()
    assert trim.main(["--log", str(tmp_path / "missing.log"), "--raw", str(raw)]) == 1
