#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNER = "tt"
TEMPERATURE = 27.0

WIDTH = 10.0
VDS = 0.6
VGS_STEPS = np.round(np.arange(0.4, 1.8 + 1e-9, 0.03), 3)
LENGTHS = {
    "nfet_01v8": [0.15, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8": [0.15, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 4.0],
}

RESISTOR_WIDTH = 1.41
RESISTOR_LENGTHS = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0,
                    4.0, 5.0, 6.0, 8.0, 10.0, 15.0, 20.0]
RESISTOR_VOLTAGE = 0.1

MOS_COLUMNS = "l_um,w_um,vgs_v,id_a,gm_s,gds_s,cgg_f,cgs_f,cgd_f"
OP_VALUES = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def junctions(width, fingers=1):
    area = 0.29 * width
    perimeter = 2.0 * (width + 0.29 * fingers)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos_deck(device):
    sign = -1.0 if device.startswith("pfet") else 1.0
    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}",
             f".lib {KIT} {CORNER}",
             f".temp {TEMPERATURE:g}",
             "vg g 0 0",
             f"vd d 0 {sign * VDS:g}"]
    for index, length in enumerate(LENGTHS[device]):
        lines.append(f"XM{index} d g 0 0 sky130_fd_pr__{device} "
                     f"L={length:g} W={WIDTH:g} nf=1 {junctions(WIDTH)}")

    # Capacitances are read after each .op because a .dc sweep leaves them
    # uncomputed in BSIM4.
    lines += [".control", "foreach vgs " + " ".join(f"{v:g}" for v in VGS_STEPS)]
    gate = "-$vgs" if sign < 0 else "$vgs"
    lines += [f"  alter vg dc = {gate}", "  op"]
    for index, length in enumerate(LENGTHS[device]):
        instance = f"@m.xm{index}.msky130_fd_pr__{device}"
        names = []
        for value in OP_VALUES:
            lines.append(f"  let {value}_{index} = {instance}[{value}]")
            names.append(f"$&{value}_{index}")
        lines.append(f"  echo ROW {length:g} $vgs " + " ".join(names))
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck():
    lines = ["* res_high_po resistance against length",
             f".lib {KIT} {CORNER}",
             f".temp {TEMPERATURE:g}"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"v{index} t{index} 0 {RESISTOR_VOLTAGE:g}")
        lines.append(f"XR{index} t{index} 0 0 sky130_fd_pr__res_high_po "
                     f"W={RESISTOR_WIDTH:g} L={length:g}")
    lines += [".control", "op"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"let i_{index} = i(v{index})")
        lines.append(f"echo ROW {length:g} $&i_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(workdir, name, text, expected):
    deck = workdir / f"{name}.spice"
    deck.write_text(text)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    rows = [line.split()[1:] for line in result.stdout.splitlines()
            if line.startswith("ROW ")]
    if result.returncode != 0 or len(rows) != expected:
        raise RuntimeError(f"ngspice run of {deck} gave {len(rows)} of {expected} "
                           f"rows (exit {result.returncode}), see {name}.log")
    try:
        return np.array(rows, dtype=float)
    except ValueError as error:
        raise RuntimeError(f"unreadable ngspice output in {name}.log: {error}")


def mos_table(workdir, device):
    expected = len(VGS_STEPS) * len(LENGTHS[device])
    raw = run_deck(workdir, device, mos_deck(device), expected)
    length, vgs = raw[:, 0], raw[:, 1]
    current, gm, gds, cgg, cgs, cgd, cgso, cgdo, cgbo = np.abs(raw[:, 2:]).T

    # BSIM4 reports intrinsic capacitances only, so the overlaps are added
    # to give the gate capacitance that an AC source sees.
    total = cgg + cgso + cgdo + cgbo
    table = np.column_stack([length, np.full_like(length, WIDTH), vgs, current,
                             gm, gds, total, cgs + cgso, cgd + cgdo])
    return table[np.lexsort((vgs, length))]


def resistor_table(workdir):
    raw = run_deck(workdir, "res_high_po", resistor_deck(), len(RESISTOR_LENGTHS))
    resistance = RESISTOR_VOLTAGE / np.abs(raw[:, 1])
    return np.column_stack([raw[:, 0], np.full(len(raw), RESISTOR_WIDTH), resistance])


def write_table(path, comment, columns, table):
    lines = [f"# {comment}", columns]
    lines += [",".join(f"{value:.6g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(table)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and res_high_po tables from ngspice")
    parser.add_argument("--out", type=Path, default=ROOT / "data" / "gmid")
    parser.add_argument("--workdir", type=Path, help="keep decks and logs here")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        workdir = args.workdir or Path(scratch)
        workdir.mkdir(parents=True, exist_ok=True)
        args.out.mkdir(parents=True, exist_ok=True)
        for device in LENGTHS:
            comment = (f"generated by scripts/gmid_sweep.py: sky130_fd_pr__{device}, "
                       f"kit {CORNER}, {TEMPERATURE:g} C, W {WIDTH:g} um nf 1, "
                       f"|V_DS| {VDS:g} V, V_SB 0, magnitudes, cgg with overlaps")
            write_table(args.out / f"{device}_{CORNER}.csv", comment, MOS_COLUMNS,
                        mos_table(workdir, device))
        comment = (f"generated by scripts/gmid_sweep.py: sky130_fd_pr__res_high_po, "
                   f"kit {CORNER}, {TEMPERATURE:g} C, W {RESISTOR_WIDTH:g} um, "
                   f"{RESISTOR_VOLTAGE:g} V across")
        write_table(args.out / f"res_high_po_{CORNER}.csv", comment,
                    "l_um,w_um,r_ohm", resistor_table(workdir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
