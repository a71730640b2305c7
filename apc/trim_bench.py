"""Trim bench (rows monitor_error and monitor_error_mismatch, figure trim.err_pct): a signoff command bench.

In ONE ngspice session, so that a mismatch sample keeps its draw (alterparam and reset keep it):
  1. the whole circuit with its controller at 27 C, trim 16, code 7 (200 uA): monitor current measured;
  2. apc.trim computes the code from it (shell), the session loads it (ngspice raw file), the paused run gets it
     on its trim_in pins and goes on: the confirming measurement; apc.trim may move the code by one step;
  3. the measuring run at the row's temperature ($SIGNOFF_TEMP), a new power-up at the final code: codes 7, 0
     and 15 from a 2 us power-up.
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

DECK = """* trim bench: trim at 27 C, confirm, then codes 7, 0, 15 at {temp} C
.include {header}
.include {netlist}
.param tramp=2u trimcode=16 pd_open=0
.param code_a=7 code_b=0 code_c=15 t_b={t_b}u t_c={t_c}u
.include {root}/benches/include/apc_tb.sp
.include {root}/benches/include/codes3.sp
* whole-circuit runs: reltol 1e-3 gave the same monitor currents as 1e-4 to 1 ppm in 60 % of the time
.options method=gear reltol=1e-3
.control
set keep = $curplot
save light vddd
* 1. trim run: 27 C, trim 16, code 7; paused at {t1} us for the trim decision
option temp=27
stop when time > {t1}u
tran 5n {t2}u 0 20n
meas tran i7t avg v(light) from={t1m}u to={t1}u
let u = 1000 * i7t
echo "imon7_ua = $&u" > trim1.txt
shell {py} -m apc.trim --log trim1.txt --code 16 --raw trim1.raw > trim1.out 2>&1
load trim1.raw
let tc = trimcode
set tc1 = "$&tc"
setplot $keep
echo "trim_code_1 = $tc1"
* 2. the code goes onto the trim_in pins and the run goes on: the confirming measurement at {t2} us
let vd = v(vddd)[length(v(vddd)) - 1]
let tcv = $tc1
let b4 = vd * (floor(tcv / 16) - 2 * floor(tcv / 32))
let b3 = vd * (floor(tcv / 8) - 2 * floor(tcv / 16))
let b2 = vd * (floor(tcv / 4) - 2 * floor(tcv / 8))
let b1 = vd * (floor(tcv / 2) - 2 * floor(tcv / 4))
let b0 = vd * (tcv - 2 * floor(tcv / 2))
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
shell {py} -m apc.trim --log trim2.txt --code $tc1 --raw trim2.raw > trim2.out 2>&1
load trim2.raw
let tc = trimcode
set tc2 = "$&tc"
setplot $keep
echo "trim_code_2 = $tc2"
* 3. measuring run at the row's temperature, a new power-up at the final code
alterparam trimcode = $tc2
reset
option temp={temp}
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


def figure(text, name):
    """Last `name = number` line of the log; missing or garbled raises ValueError."""
    hits = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", text, re.M)
    if not hits:
        raise ValueError(f"no line '{name} = ...' in the ngspice log")
    return float(hits[-1])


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


def main():
    env = os.environ
    try:
        d, header, netlist, temp = (env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                    env["SIGNOFF_TEMP"])
    except KeyError as e:
        print(f"trim_bench: {e} is not set (run it from signoff)", file=sys.stderr)
        return 2
    deck = os.path.join(d, "trim.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(header=header, netlist=netlist, root=ROOT, temp=float(temp), py=sys.executable,
                            **TIMES))
    run_env = dict(env, PYTHONPATH=ROOT + os.pathsep + env.get("PYTHONPATH", ""))
    res = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, env=run_env)
    log = res.stdout + res.stderr
    with open(os.path.join(d, "trim.log"), "w") as f:
        f.write(log)
    try:
        if res.returncode != 0:
            raise ValueError(f"ngspice exited {res.returncode}")
        for step in ("trim1.out", "trim2.out"):
            with open(os.path.join(d, step)) as f:
                out = f.read()
            if "trim: rejected" in out or " -> code " not in out:
                raise ValueError(f"{step}: {out.strip() or 'no trim decision'}")
        codes = [int(figure(log, "trim_code_1")), int(figure(log, "trim_code_2"))]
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
