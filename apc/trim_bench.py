"""Trim bench (rows monitor_error and monitor_error_mismatch, figure trim.err_pct): a signoff command bench.

Two ngspice sessions (the controller's Icarus co-simulation cannot be restarted by `reset` in one session):
  1. session 1, 27 C: the whole circuit with its controller at trim 16, code 7 (200 uA), monitor current
     measured; apc.trim computes the code from it (shell), the session loads it (ngspice raw file), the paused
     run gets it on its trim_in pins and goes on: the confirming measurement; apc.trim may move it by one step;
  2. session 2, the row's temperature ($SIGNOFF_TEMP): a new power-up at the final code, codes 7, 0 and 15.
Both read the same netlist with the header's seed, so a mismatch sample draws the same values in both.
err_pct is the worst |I(k) / (25 uA * (k + 1)) - 1| * 100 of the three codes. The session's log must hold both
trim decisions and every measurement, else this bench fails (a rejected trim is a failed part, never a pass).
"""
import os
import re
import subprocess
import sys

from apc import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SETPOINTS_UA = {7: 200.0, 0: 25.0, 15: 400.0}
# Timeline (us). Trim run: power-up (2 us ramp), trim measured over t1m..t1, the code applied at t1, the
# confirming measurement over t2m..t2. Measuring run: code 7 to t_b, 0 to t_c, 15 to t3; each averaged over
# its window's last part (w*a..end).
TIMES = dict(t1=14, t1m=12, t2=22, t2m=20, t_b=14, t_c=22, t3=30, w7a=12, w0a=20, w15a=28)

COMMON = """.include {header}
.include {netlist}
.param tramp=2u trimcode={trimcode} pd_open=0
.param code_a={code_a} code_b=0 code_c=15 t_b={t_b}u t_c={t_c}u
{harness}
"""

# Session 1: trim at 27 C (trim 16, code 7), paused at t1 for the decision, the code put on the trim_in pins,
# the run goes on to t2 for the confirming measurement and decision.
DECK_TRIM = """* trim bench, session 1: trim and confirm at 27 C
""" + COMMON + """.control
save light
option temp=27
stop when time > {t1}u
tran 5n {t2}u 0 20n
set keep = $curplot
meas tran i7t avg v(light) from={t1m}u to={t1}u
let u = 1000 * i7t
echo "imon7_ua = $&u" > trim1.txt
shell {py} -m apc.trim --log trim1.txt --code 16 --raw trim1.raw --report trim1.out
load trim1.raw
let tc = trimcode
set tc1 = "$&tc"
setplot $keep
echo "trim_code_1 = $tc1"
let tcv = $tc1
let b4 = {vddd} * (floor(tcv / 16) - 2 * floor(tcv / 32))
let b3 = {vddd} * (floor(tcv / 8) - 2 * floor(tcv / 16))
let b2 = {vddd} * (floor(tcv / 4) - 2 * floor(tcv / 8))
let b1 = {vddd} * (floor(tcv / 2) - 2 * floor(tcv / 4))
let b0 = {vddd} * (tcv - 2 * floor(tcv / 2))
alter vti4 dc = $&b4
alter vti3 dc = $&b3
alter vti2 dc = $&b2
alter vti1 dc = $&b1
alter vti0 dc = $&b0
delete all
resume
meas tran i7c avg v(light) from={t2m}u to={t2}u
let u = 1000 * i7c
echo "imon7_ua = $&u" > trim2.txt
echo "imon_confirm_ua = $&u"
shell {py} -m apc.trim --log trim2.txt --code $tc1 --raw trim2.raw --report trim2.out
load trim2.raw
let tc = trimcode
set tc2 = "$&tc"
echo "trim_code_2 = $tc2"
.endc
.end
"""

# Session 2: a new power-up at the row's temperature with the final code: codes 7, 0, 15.
DECK_MEASURE = """* trim bench, session 2: codes 7, 0, 15 at {temp} C, trim {trimcode}
""" + COMMON + """.control
save light
tran 5n {t3}u 0 20n
meas tran i7 avg v(light) from={w7a}u to={t_b}u
meas tran i0 avg v(light) from={w0a}u to={t_c}u
meas tran i15 avg v(light) from={w15a}u to={t3}u
let m7 = 1000 * i7
let m0 = 1000 * i0
let m15 = 1000 * i15
echo "imon_c7_ua = $&m7"
echo "imon_c0_ua = $&m0"
echo "imon_c15_ua = $&m15"
.endc
.end
"""


SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def flatten(path, root, depth=0):
    """The text of a deck fragment with its relative .include lines expanded in place (each relative to the
    file that names it) and $ROOT replaced by the project's root, as signoff does for a plain deck."""
    if depth > 10:
        raise ValueError(f"{path}: .include nested too deep")
    out = []
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
            if m and not os.path.isabs(m.group(1)):
                out.append(flatten(os.path.join(os.path.dirname(path), m.group(1)), root, depth + 1))
            else:
                out.append(line.replace("$ROOT", root))
    return "".join(out)


def figure(text, name):
    """Last `name = number` line of the log; missing or garbled raises ValueError."""
    value = trim.last_value(text, name)
    if value is None:
        raise ValueError(f"no line '{name} = ...' in the ngspice log")
    return float(value)


def err_pct(currents_ua):
    """Worst |I/I_set - 1| in % over the codes given as {code: uA}; every code of SETPOINTS_UA is required."""
    missing = set(SETPOINTS_UA) - set(currents_ua)
    if missing:
        raise ValueError(f"codes {sorted(missing)} not measured")
    errs = []
    for code, i_set in SETPOINTS_UA.items():
        i = float(currents_ua[code])
        if not i > 0:
            raise ValueError(f"code {code}: monitor current {i} uA is not positive")
        errs.append(abs(i / i_set - 1) * 100)
    return max(errs)


def run_ngspice(d, name, text, env):
    """Write and run one deck in d; returns its log. A non-zero exit raises ValueError."""
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, env=env)
    log = res.stdout + res.stderr
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(log)
    if res.returncode != 0:
        raise ValueError(f"ngspice exited {res.returncode} on {name}.sp")
    return log


def decision(d, step):
    """The trim code that apc.trim decided in this step; a rejection or no decision raises ValueError."""
    with open(os.path.join(d, step)) as f:
        out = f.read()
    m = re.search(r" -> code (\d+)$", out.strip())
    if "trim: rejected" in out or not m:
        raise ValueError(f"{step}: {out.strip() or 'no trim decision'}")
    return int(m.group(1))


def main():
    env = os.environ
    try:
        d, header, netlist, temp, vddd = (env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                          env["SIGNOFF_TEMP"], env["SIGNOFF_VDDD"])
    except KeyError as e:
        print(f"trim_bench: {e} is not set (run it from signoff)", file=sys.stderr)
        return 2
    osdi = os.path.join(env.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(osdi=osdi))
    harness = "".join(flatten(os.path.join(ROOT, "benches/include", n), ROOT) for n in ("apc_tb.sp", "codes3.sp"))
    run_env = dict(env, PYTHONPATH=ROOT + os.pathsep + env.get("PYTHONPATH", ""))
    fmt = dict(TIMES, header=header, netlist=netlist, harness=harness, py=sys.executable, vddd=float(vddd),
               temp=float(temp))
    try:
        # both sessions read the same netlist in the same order with the header's seed, so a mismatch sample
        # draws the same values in both (tests/test_mismatch_repeat.py shows it for the kit's mismatch models)
        # session 1 holds code 7 throughout: its code schedule's later windows lie beyond the run
        run_ngspice(d, "trim", DECK_TRIM.format(trimcode=16, code_a=7, **dict(fmt, t_b=100, t_c=200)), run_env)
        codes = [decision(d, "trim1.out"), decision(d, "trim2.out")]
        log = run_ngspice(d, "measure", DECK_MEASURE.format(trimcode=codes[1], code_a=7, **fmt), run_env)
        cur = {k: figure(log, f"imon_c{k}_ua") for k in SETPOINTS_UA}
        e = err_pct(cur)
    except (OSError, ValueError) as e:
        print(f"trim_bench: failed: {e}", file=sys.stderr)
        return 1
    print(f"trim_code = {codes[1]}")
    print(f"trim_code_first = {codes[0]}")
    for k, i in cur.items():
        print(f"imon_c{k}_ua = {i:.5g}")
    print(f"err_pct = {e:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
