"""Short tests of the trim bench's measurement (apc/trim_bench.py): err_pct and the log reader."""
import pytest

from apc import trim_bench


def test_err_pct_known_answer():
    # code 0 at 25.25 uA is +1 %, the others exact: 1 %
    assert trim_bench.err_pct({7: 200.0, 0: 25.25, 15: 400.0}) == pytest.approx(1.0)
    # a low current counts as much as a high one (magnitude), and a factor of 2 reads 100 %
    assert trim_bench.err_pct({7: 200.0, 0: 25.0, 15: 396.0}) == pytest.approx(1.0)
    assert trim_bench.err_pct({7: 400.0, 0: 25.0, 15: 400.0}) == pytest.approx(100.0)


def test_err_pct_picks_the_worst_in_both_orders():
    a = {7: 202.0, 0: 25.0, 15: 406.0}
    b = {7: 203.0, 0: 25.0, 15: 404.0}
    assert trim_bench.err_pct(a) == pytest.approx(1.5, rel=1e-3)
    assert trim_bench.err_pct(b) == pytest.approx(1.5, rel=1e-3)


def test_err_pct_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        trim_bench.err_pct({7: 200.0, 0: 25.0})
    with pytest.raises(ValueError):
        trim_bench.err_pct({7: 200.0, 0: -25.0, 15: 400.0})
    with pytest.raises(ValueError):
        trim_bench.err_pct({7: "abc", 0: 25.0, 15: 400.0})


def test_figure_reads_last_line_and_fails_when_missing():
    log = "imon_c7_ua = 199\nimon_c7_ua = 201.5\n"
    assert trim_bench.figure(log, "imon_c7_ua") == pytest.approx(201.5)
    with pytest.raises(ValueError):
        trim_bench.figure(log, "imon_c0_ua")
    with pytest.raises(ValueError):
        trim_bench.figure("imon_c0_ua = x.y\n", "imon_c0_ua")


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_bench.main() == 2


def test_flatten_expands_relative_includes_and_root(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "b.sp").write_text("Rb x 0 1k\n")
    (tmp_path / "a.sp").write_text("* a\n.include sub/b.sp\n.include /abs/path.sp\nA1 \"$ROOT/f.vvp\"\n")
    text = trim_bench.flatten(str(tmp_path / "a.sp"), "/proj")
    assert "Rb x 0 1k" in text and ".include sub/b.sp" not in text
    assert ".include /abs/path.sp" in text          # absolute includes stay for ngspice
    assert "/proj/f.vvp" in text and "$ROOT" not in text
    with pytest.raises(OSError):
        (tmp_path / "c.sp").write_text(".include missing.sp\n")
        trim_bench.flatten(str(tmp_path / "c.sp"), "/proj")


def test_trim_cli_report_file(tmp_path):
    from apc import trim
    log, raw, rep = tmp_path / "m.log", tmp_path / "t.raw", tmp_path / "r.txt"
    log.write_text("imon7_ua = 0\n")
    assert trim.main(["--log", str(log), "--raw", str(raw), "--report", str(rep)]) == 1
    assert "rejected" in rep.read_text()


def test_decision_reads_code_and_fails_on_rejection(tmp_path):
    (tmp_path / "t1.out").write_text("trim: 190.0000 uA at code 16 -> code 22\n")
    assert trim_bench.decision(str(tmp_path), "t1.out") == 22
    (tmp_path / "t2.out").write_text("trim: rejected: not a number: ''\n")
    with pytest.raises(ValueError):
        trim_bench.decision(str(tmp_path), "t2.out")
    (tmp_path / "t3.out").write_text("")
    with pytest.raises(ValueError):
        trim_bench.decision(str(tmp_path), "t3.out")
    with pytest.raises(OSError):
        trim_bench.decision(str(tmp_path), "missing.out")
