"""gm/ID tables of the kit's sg13_hv MOS, built from ngspice DC sweeps.

For each device type, channel length and corner the gate is swept with the drain held at |VDS| and the
source and bulk at the rail. Each row gives, per unit width, the quantities a designer sizes from:

    gm/ID (1/V), ID/W (A/um), gm/gds (intrinsic gain), VGS (V), VTH (V), cgg/W (F/um), fT = gm / (2 pi cgg)

`make gmid` writes build/gmid/<type>_<corner>.csv; `python3 -m apc.gmid --lookup ...` reads a table back.
"""
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

PDK_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
LENGTHS_UM = [0.45, 0.6, 1.0, 2.0, 4.0]
W_UM = 10.0
VDS = 1.0
CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -40), "ff_hot": ("mos_ff", 85)}
FIELDS = ["l_um", "vgs", "gm_id", "id_w", "gm_gds", "vth", "cgg_w", "ft"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {m}/osdi/psp103.osdi
osdi {m}/osdi/r3_cmc.osdi
"""


def deck(kind, l_um, lib, temp, out):
    """One DC sweep of VGS at |VDS| = VDS, for one device kind and length."""
    sign = 1 if kind == "nmos" else -1
    dev = f"n.xm1.nsg13_hv_{kind}"
    return f"""* gm/ID sweep {kind} L={l_um}u
.lib {PDK_MODELS}/models/cornerMOShv.lib {lib}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
XM1 d g 0 0 sg13_hv_{kind} w={W_UM}u l={l_um}u
.control
save @{dev}[ids] @{dev}[gm] @{dev}[gds] @{dev}[vth] @{dev}[cgg]
dc vg 0 {sign * 2.5} {sign * 0.01}
wrdata {out} @{dev}[ids] @{dev}[gm] @{dev}[gds] @{dev}[vth] @{dev}[cgg]
.endc
.end
"""


def parse_wrdata(path):
    """wrdata writes (x, y) pairs per vector; keep x once and the y values."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            vals = [float(p) for p in parts]
            if len(vals) != 10:
                raise ValueError(f"{path}: unexpected wrdata line: {line.strip()}")
            rows.append([vals[0]] + vals[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def table_rows(kind, l_um, rows):
    """Turn raw sweep rows (vg, ids, gm, gds, vth, cgg) into per-width table rows, weak to strong inversion."""
    out = []
    for vg, ids, gm, gds, vth, cgg in rows:
        ids, gm, gds, cgg = abs(ids), abs(gm), abs(gds), abs(cgg)
        if ids < 1e-12 or gm <= 0 or gds <= 0 or cgg <= 0:
            continue
        out.append({
            "l_um": l_um, "vgs": abs(vg), "gm_id": gm / ids, "id_w": ids / W_UM, "gm_gds": gm / gds,
            "vth": abs(vth), "cgg_w": cgg / W_UM, "ft": gm / (2 * math.pi * cgg),
        })
    return out


def sweep(kind, corner, workdir):
    lib, temp = CORNERS[corner]
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(m=PDK_MODELS))
    table = []
    for l_um in LENGTHS_UM:
        out = os.path.join(workdir, f"{kind}_{l_um}.dat")
        path = os.path.join(workdir, f"{kind}_{l_um}.sp")
        with open(path, "w") as f:
            f.write(deck(kind, l_um, lib, temp, out))
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
        if res.returncode != 0 or not os.path.exists(out):
            raise RuntimeError(f"ngspice failed for {kind} L={l_um}: {res.stdout[-2000:]}{res.stderr[-2000:]}")
        table += table_rows(kind, l_um, parse_wrdata(out))
    return table


def write_csv(table, path):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        for r in table:
            w.writerow({k: f"{r[k]:.6g}" for k in FIELDS})


def read_csv(path):
    with open(path) as f:
        rows = [{k: float(v) for k, v in r.items()} for r in csv.DictReader(f)]
    if not rows:
        raise ValueError(f"{path}: empty table")
    return rows


def lookup(table, l_um, gm_id):
    """Interpolate a row of the table at length l_um (must be a swept length) and the given gm/ID."""
    rows = [r for r in table if abs(r["l_um"] - l_um) < 1e-9]
    if not rows:
        raise ValueError(f"length {l_um} um is not in the table")
    rows.sort(key=lambda r: r["gm_id"])
    if not rows[0]["gm_id"] <= gm_id <= rows[-1]["gm_id"]:
        raise ValueError(f"gm/ID {gm_id} outside {rows[0]['gm_id']:.3g}..{rows[-1]['gm_id']:.3g}")
    for a, b in zip(rows, rows[1:]):
        if a["gm_id"] <= gm_id <= b["gm_id"]:
            t = 0.0 if b["gm_id"] == a["gm_id"] else (gm_id - a["gm_id"]) / (b["gm_id"] - a["gm_id"])
            return {k: a[k] + t * (b[k] - a[k]) for k in FIELDS}
    raise AssertionError("unreachable")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--lookup", nargs=4, metavar=("TYPE", "CORNER", "L_UM", "GM_ID"),
                    help="print the interpolated row, e.g. nmos tt 1.0 12")
    a = ap.parse_args(argv)
    if a.lookup:
        kind, corner, l_um, gm_id = a.lookup
        row = lookup(read_csv(os.path.join(a.out, f"{kind}_{corner}.csv")), float(l_um), float(gm_id))
        print(" ".join(f"{k}={row[k]:.4g}" for k in FIELDS))
        return 0
    os.makedirs(a.out, exist_ok=True)
    for kind in ("nmos", "pmos"):
        for corner in CORNERS:
            with tempfile.TemporaryDirectory() as wd:
                table = sweep(kind, corner, wd)
            path = os.path.join(a.out, f"{kind}_{corner}.csv")
            write_csv(table, path)
            print(f"wrote {path} ({len(table)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
