"""Trim procedure of Pennant-APC: monitor current at the 200 uA code and 27 C in, trim code out.

The bandgap's 32 taps are geometric: vset(k) = vset(16) * STEP ** (k - 16), so the monitor current at trim k is
I(k) = I(16) * STEP ** (k - 16), and the code that brings I to the target is

    k = 16 + round( ln(I_target / I(16)) / ln(STEP) )

(architecture, "CI run time": one run at trim 16 computes the code, one more confirms it). The confirming run
may move the code by one step when its error is still larger than half a step. A measurement that is missing,
not a number, not positive, or asks for a code outside 0..31 is rejected: the part is not trimmed.

Command line (called from the trim bench's ngspice session with `shell`):
    python3 -m apc.trim --log FILE --name imon7_ua --code 16 --raw OUT.raw
reads the line `imon7_ua = <value>` from FILE, and writes the chosen code as an ngspice ASCII raw file with one
vector `trimcode`, which the session loads and applies with alterparam.
"""
import argparse
import math
import re
import sys

STEP = 1.008          # ratio of adjacent taps (bandgap.sp: geometric taps, each step 0.8 % of its tap)
MID = 16              # trim code of the nominal tap, vset_raw = 0.50 V
CODES = range(0, 32)
TARGET_UA = 200.0     # the 200 uA code (code 7) at 27 C


class TrimError(ValueError):
    """A measurement the trim procedure refuses."""


def check_current(value):
    """A measured monitor current in uA: a finite positive number, else TrimError."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"not a number: {value!r}") from None
    if not math.isfinite(x) or x <= 0.0:
        raise TrimError(f"not a positive finite current: {value!r}")
    return x


def code_for(measured_ua, code_now=MID, target_ua=TARGET_UA, step=STEP):
    """The trim code that moves `measured_ua` (taken at trim `code_now`) onto `target_ua`."""
    i = check_current(measured_ua)
    if code_now not in CODES:
        raise TrimError(f"trim code {code_now} outside 0..31")
    k = code_now + round(math.log(target_ua / i) / math.log(step))
    if k not in CODES:
        raise TrimError(f"{i:.4g} uA at code {code_now} needs code {k}, outside 0..31: out of trim range")
    return k


def last_value(text, name):
    """The text of the value on the last line `name = value` of ngspice output, or None when there is none."""
    hits = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
    return hits[-1] if hits else None


def read_figure(text, name):
    """The value of the last line `name = value` in ngspice output; garbled or missing raises TrimError."""
    value = last_value(text, name)
    if value is None:
        raise TrimError(f"no line '{name} = ...' in the measurement")
    return check_current(value)


def raw_file(code):
    """ASCII raw file holding one vector `trimcode` (ngspice `load` reads it)."""
    return ("Title: trim\nDate: -\nPlotname: trimresult\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
            f"Variables:\n\t0\ttrimcode\tvoltage\nValues:\n 0\t{int(code)}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="trim code from a monitor-current measurement")
    ap.add_argument("--log", required=True, help="file holding 'NAME = value' (uA)")
    ap.add_argument("--name", default="imon7_ua")
    ap.add_argument("--code", type=int, default=MID, help="trim code at which the measurement was taken")
    ap.add_argument("--raw", required=True, help="ngspice raw file to write")
    ap.add_argument("--report", help="also write the decision (or the rejection) to this file")
    a = ap.parse_args(argv)

    def say(msg, stream):
        print(msg, file=stream)
        if a.report:
            with open(a.report, "w") as f:
                f.write(msg + "\n")

    try:
        with open(a.log) as f:
            i = read_figure(f.read(), a.name)
        k = code_for(i, a.code)
    except (OSError, TrimError) as e:
        say(f"trim: rejected: {e}", sys.stderr)
        return 1
    with open(a.raw, "w") as f:
        f.write(raw_file(k))
    say(f"trim: {i:.4f} uA at code {a.code} -> code {k}", sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
