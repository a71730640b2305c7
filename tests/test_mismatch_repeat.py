"""The trim bench's two ngspice sessions must draw the same mismatch sample (apc/trim_bench.py).

The kit draws mismatch as instances are read, from `.option seed`. Two decks with the same netlist and seed but
another .param value and .temp (as the trim and measuring sessions have) must give the same drawn devices: the
same node voltages when both are solved at 27 C. A third deck with another seed must differ, so the test can
see a difference. Needs ngspice and the kit (PDK_ROOT), as the benches do.
"""
import os
import re
import shutil
import subprocess

import pytest

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")

DECK = """* mismatch repeat
.lib {m}/models/cornerMOShv.lib mos_tt_mismatch
.lib {m}/models/cornerRES.lib res_typ_mismatch
.lib {m}/models/cornerHBT.lib hbt_typ_mismatch
.option seed={seed}
.temp {temp}
.param trimcode={code}
V1 vdd 0 3.3
I1 vdd a 10u
XM1 a a 0 0 sg13_hv_nmos w=1u l=0.5u
XR1 vdd b 0 rppd w=0.5u l=1u b=0
XR2 b 0 0 rppd w=0.5u l=1u b=0
I2 0 e 2u
XQ1 e e 0 0 npn13G2
.control
option temp=27
op
print v(a) v(b) v(e)
.endc
.end
"""


def run(tmp_path, name, **kw):
    d = tmp_path / name
    d.mkdir()
    (d / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {PDK}/osdi/psp103.osdi\nosdi {PDK}/osdi/r3_cmc.osdi\n")
    (d / "m.sp").write_text(DECK.format(m=PDK, **kw))
    out = subprocess.run(["ngspice", "-b", "m.sp"], cwd=d, capture_output=True, text=True).stdout
    vals = dict(re.findall(r"^v\((\w)\) = (\S+)$", out, re.M))
    assert set(vals) == {"a", "b", "e"}, out[-2000:]
    return {k: float(v) for k, v in vals.items()}


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.path.isdir(PDK), reason="needs ngspice and the kit")
def test_same_seed_same_draw_other_seed_differs(tmp_path):
    a = run(tmp_path, "trim", seed=5, temp=-40, code=16)
    b = run(tmp_path, "measure", seed=5, temp=85, code=23)
    c = run(tmp_path, "other", seed=6, temp=-40, code=16)
    assert a == b
    assert abs(a["a"] - c["a"]) > 1e-5 and abs(a["b"] - c["b"]) > 1e-6
