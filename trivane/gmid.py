"""gm/ID tables for the SG13G2 low-voltage MOS devices."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

USAGE = "python3 -m trivane.gmid [--corner tt|slow_hot|slow_cold|fast_cold|all] [--out build/gmid]"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "rc": "typ"},
    "slow_hot": {"process": "ss", "vdd": 1.08, "temp": 85, "rc": "wcs"},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": -40, "rc": "wcs"},
    "fast_cold": {"process": "ff", "vdd": 1.32, "temp": -40, "rc": "bcs"},
}

DEVICES = ("nmos", "pmos")
LENGTHS = ("0.13", "0.25", "0.5", "1.0")
WIDTH = 10e-6
VDS = 0.6
VGS_STOP = 1.2
VGS_STEP = 0.01
COLUMNS = ("vgs", "id_per_w", "gm_over_id", "ft_hz", "gds_per_w")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    return Path(root)


def instance(device, length):
    return "x" + device + length.replace(".", "p")


def inner(device, length):
    return f"n.{instance(device, length)}.nsg13_lv_{device}"


def model_lines(corner):
    # Same library set and order as the sign-off simulator writes.
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    setup = CORNERS[corner]
    process, rc = setup["process"], setup["rc"]
    header = f"* run at {process}, {setup['vdd']} V, {setup['temp']} C"
    if rc != "typ":
        header += f", res {rc}, cap {rc}, hbt {rc}"
    return [
        header,
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{rc}",
        f".lib {models}/cornerCAP.lib cap_{rc}",
        f".lib {models}/cornerHBT.lib hbt_{rc}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {setup['temp']}",
        f".param vdd={setup['vdd']}",
    ]


def spiceinit():
    kit = pdk_root() / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{kit}/osdi/{name}.osdi'")
    return "\n".join(lines) + "\n"


def deck(corner, table):
    lines = model_lines(corner)

    # The nmos gate is the swept node. Each pmos has source and bulk on that
    # node and its gate on ground, so VSG follows the sweep with VSD held.
    lines += ["", "vgate g 0 0", f"vdrain dn 0 {VDS}", f"vdrainp g dp {VDS}"]
    for length in LENGTHS:
        name = instance("nmos", length)
        lines.append(f"{name} dn g 0 0 sg13_lv_nmos w={WIDTH * 1e6:g}u l={length}u")
        name = instance("pmos", length)
        lines.append(f"{name} dp 0 g g sg13_lv_pmos w={WIDTH * 1e6:g}u l={length}u")

    # PSP reports cgg without the overlap caps, so those are saved as well.
    quantities = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
    saves = []
    for device in DEVICES:
        for length in LENGTHS:
            saves += [f"@{inner(device, length)}[{q}]" for q in quantities]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += ["save v(g) " + " ".join(saves)]
    lines += [f"dc vgate 0 {VGS_STOP} {VGS_STEP}"]
    lines += [f"wrdata {table} v(g) " + " ".join(saves)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def run_corner(corner, out):
    run = out / "run"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit())
    table = run / f"{corner}.txt"
    if table.exists():
        table.unlink()
    netlist = run / f"{corner}.sp"
    netlist.write_text(deck(corner, table.name))

    log = run / f"{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", netlist.name], cwd=run,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not table.exists():
        sys.exit(f"gmid: ngspice failed for {corner} (exit {result.returncode}), see {log}")

    data = read_table(table)
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    target = out / corner
    target.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for length in LENGTHS:
            node = inner(device, length)
            try:
                vgs = data["v(g)"]
                ids, gm, gds, cgg, cgsol, cgdol = (
                    data[f"@{node}[{q}]"] for q in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"))
            except KeyError as missing:
                sys.exit(f"gmid: {corner} {device} L={length}: no column {missing} in {table}")

            ids = np.abs(ids)
            with np.errstate(divide="ignore", invalid="ignore"):
                columns = {
                    "vgs": vgs,
                    "id_per_w": ids / WIDTH,
                    "gm_over_id": np.where(ids > 0, gm / ids, np.nan),
                    "ft_hz": gm / (2 * np.pi * (cgg + cgsol + cgdol)),
                    "gds_per_w": gds / WIDTH,
                }
            for name, values in columns.items():
                if len(values) != points or not np.any(np.isfinite(values)) or not np.any(values):
                    sys.exit(f"gmid: {corner} {device} L={length}: column {name} came back empty")

            path = target / f"{device}_L{length}.csv"
            stack = np.column_stack([columns[name] for name in COLUMNS])
            np.savetxt(path, stack, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    print(f"gmid: {corner} written to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trivane.gmid", usage=USAGE,
                                     description="gm/ID, ID/W, fT and gds tables for sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS) + ["all"])
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)

    corners = list(CORNERS) if args.corner == "all" else [args.corner]
    out = Path(args.out).resolve()
    for corner in corners:
        run_corner(corner, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
