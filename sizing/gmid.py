#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V MOSFETs, made with ngspice, and lookups into them.

ID comes from a .dc sweep, and gm, gds and Cgg from a 1 kHz .ac at every sweep
point. The BSIM4 operating-point values are not used: @m...[gm] and [gds] are
taken at the internal nodes, inside the series resistance that the kit's
models add from rsh and nrs/nrd, and read up to 7 % high at |VGS| = 1.8 V,
while @m...[cgg] leaves out the overlap capacitance (about 0.5 fF/um on
nfet_01v8). The .ac runs at 1 kHz because the body resistance network puts an
RC term into the real parts that already swamps the fA-level gm of a device
held off at 1 MHz.
"""

import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
TABLE_DIR = Path(__file__).resolve().parent / "tables"

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.25, 0.3, 0.5, 1.0)
WIDTH = 10.0
VDS = 0.9
VGS_MAX = 1.8
VGS_STEP = 0.01
CORNER = "tt"
TEMPERATURE = 27
AC_FREQUENCY = 1e3

COLUMNS = ("vgs_v", "id_per_w_a_um", "gm_id_per_v", "ft_hz",
           "gds_per_w_s_um", "gm_gds", "cgg_per_w_f_um")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def length_tag(length):
    return f"L{length:g}".replace(".", "p")


def table_path(device, length):
    return TABLE_DIR / f"{device}_{length_tag(length)}.csv"


def sweep_points():
    return int(round(VGS_MAX / VGS_STEP)) + 1


def make_deck(device, length):
    sign = 1 if device.startswith("nfet") else -1
    instance = f"@m.xm1.msky130_fd_pr__{device}"
    diffusion_area = 0.29 * WIDTH
    diffusion_perimeter = 2 * (WIDTH + 0.29)
    points = sweep_points()
    return f"""* gm/id sweep sky130_fd_pr__{device} w={WIDTH:g} l={length:g}
.lib {LIBRARY} {CORNER}
.temp {TEMPERATURE}

xm1 d g s 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 ad={diffusion_area:g} as={diffusion_area:g} pd={diffusion_perimeter:g} ps={diffusion_perimeter:g}
vd d 0 {sign * VDS:g}
vg g 0 dc 0 ac 1
vs s 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save i(vs) i(vg) i(vd)
dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}
wrdata dc.txt i(vs)
destroy all

setplot const
let vgs_ac = vector({points})*{sign * VGS_STEP:g}
let gm = vector({points})*0 - 1
let gds = vector({points})*0 - 1
let cgg = vector({points})*0 - 1
let k = 0
while k < {points}
  alter vg dc = {sign * VGS_STEP:g}*k

  alter vd ac = 0
  alter vg ac = 1
  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
  let gm[k] = real(i(vs))
  let cgg[k] = imag(-i(vg))/(2*pi*{AC_FREQUENCY:g})
  destroy all

  alter vg ac = 0
  alter vd ac = 1
  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
  let gds[k] = real(i(vs))
  destroy all

  let k = k + 1
end

* wrdata needs a plot whose scale has the sweep length
setplot new
let vgs = const.vgs_ac
let gm_ac = const.gm
let gds_ac = const.gds
let cgg_ac = const.cgg
setscale vgs
wrdata ac.txt gm_ac gds_ac cgg_ac
.endc
.end
"""


def run_ngspice(deck, folder, name):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return result.stdout + result.stderr


def read_wrdata(path, columns, log):
    if not path.exists():
        tail = "\n".join(log.splitlines()[-12:])
        raise RuntimeError(f"ngspice wrote no {path.name}:\n{tail}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns:
        raise RuntimeError(f"{path.name}: expected {columns} columns, found {data.shape[1]}")
    return data


def build_table(device, length):
    name = f"{device}_{length_tag(length)}"
    with tempfile.TemporaryDirectory(prefix=f"gmid_{name}_") as scratch:
        folder = Path(scratch)
        log = run_ngspice(make_deck(device, length), folder, name)
        dc = read_wrdata(folder / "dc.txt", 2, log)
        ac = read_wrdata(folder / "ac.txt", 4, log)

    points = sweep_points()
    if len(dc) != points or len(ac) != points:
        raise RuntimeError(f"{name}: expected {points} sweep points, "
                           f"found {len(dc)} (dc) and {len(ac)} (ac)")

    vgs = np.abs(dc[:, 0])
    drain_current = np.abs(dc[:, 1])
    gm, gds, cgg = ac[:, 1], ac[:, 2], ac[:, 3]
    if not np.allclose(vgs, np.abs(ac[:, 0])):
        raise RuntimeError(f"{name}: the .dc and .ac sweeps disagree on VGS")
    if not np.all(np.isfinite(dc)) or np.any(ac[:, 1:] <= 0):
        raise RuntimeError(f"{name}: missing or non-physical values in the sweep")

    table = np.column_stack([
        vgs,
        drain_current / WIDTH,
        gm / drain_current,
        gm / (2 * np.pi * cgg),
        gds / WIDTH,
        gm / gds,
        cgg / WIDTH,
    ])
    TABLE_DIR.mkdir(parents=True, exist_ok=True)
    path = table_path(device, length)
    with path.open("w") as handle:
        handle.write(f"# generated by sizing/gmid.py: sky130_fd_pr__{device}, "
                     f"L = {length:g} um, |VDS| = {VDS:g} V, corner {CORNER}, "
                     f"temperature {TEMPERATURE} C\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return path


def load_table(device, length):
    path = table_path(device, length)
    if not path.exists():
        sys.exit(f"{path} is missing: run 'python3 sizing/gmid.py tables' first")
    return np.loadtxt(path, delimiter=",", comments="#", skiprows=2, ndmin=2)


def interpolate_row(table, column, target):
    x = table[:, column]
    if column == COLUMNS.index("gm_id_per_v"):
        # walk down from |VGS| = 1.8 V to the nearest gm/ID peak, because the short
        # pfet has a leakage-driven second maximum at |VGS| = 0
        start = len(x) - 1
        while start > 0 and x[start - 1] > x[start]:
            start -= 1
        branch = table[start:][::-1]
        x = branch[:, column]
    else:
        branch = table
    if not x[0] <= target <= x[-1]:
        sys.exit(f"{COLUMNS[column]} = {target:g} is outside the table "
                 f"({x[0]:.4g} to {x[-1]:.4g})")
    return np.array([np.interp(target, x, branch[:, i]) for i in range(table.shape[1])])


def lookup(arguments):
    table = load_table(arguments.device, arguments.length)
    if arguments.gm_id is not None:
        row = interpolate_row(table, COLUMNS.index("gm_id_per_v"), arguments.gm_id)
    else:
        row = interpolate_row(table, COLUMNS.index("vgs_v"), arguments.vgs)
    values = dict(zip(COLUMNS, row))
    print(f"sky130_fd_pr__{arguments.device}, L = {arguments.length:g} um, "
          f"|VDS| = {VDS:g} V, {CORNER}, {TEMPERATURE} C")
    print(f"  |VGS|   {values['vgs_v']:.4f} V")
    print(f"  gm/ID   {values['gm_id_per_v']:.3f} /V")
    print(f"  ID/W    {values['id_per_w_a_um'] * 1e6:.4g} uA/um")
    print(f"  ft      {values['ft_hz'] / 1e9:.4g} GHz")
    print(f"  gm/gds  {values['gm_gds']:.4g}")
    print(f"  Cgg/W   {values['cgg_per_w_f_um'] * 1e15:.4g} fF/um")


def tables(arguments):
    jobs = [(device, length) for device in DEVICES for length in LENGTHS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for path in pool.map(lambda job: build_table(*job), jobs):
            print(f"wrote {path.relative_to(TABLE_DIR.parent.parent)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("tables", help="regenerate every gm/ID table")
    make.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                      help="parallel ngspice runs (default 2)")
    make.set_defaults(action=tables)

    query = commands.add_parser("lookup", help="interpolate one row of a table")
    query.add_argument("device", choices=DEVICES)
    query.add_argument("length", type=float, help="channel length in um")
    target = query.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    target.add_argument("--vgs", type=float, help="|VGS| in V")
    query.set_defaults(action=lookup)

    arguments = parser.parse_args()
    if arguments.command == "lookup" and arguments.length not in LENGTHS:
        parser.error(f"length must be one of {', '.join(f'{x:g}' for x in LENGTHS)} um")
    arguments.action(arguments)


if __name__ == "__main__":
    main()
