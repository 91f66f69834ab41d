import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from portage_hold.conditions import add_arguments, from_arguments  # noqa: E402
from portage_hold.settling import measure_holds, read_raw  # noqa: E402

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
END_OF_TRACK = 1098.5e-9       # s, just before phi1 falls for the first measured hold


def header(conditions, seed):
    corner = conditions.corner
    level = "nom" if corner.res == "typical" else corner.res
    passives = "typical" if corner.res == "typical" else corner.res
    temp = corner.temp if conditions.temp is None else conditions.temp
    vdd = corner.vdd if conditions.vdd is None else conditions.vdd
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = [f"parameters_fet_{corner.process}", f"parameters_res_{level}", f"parameters_cap_{level}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                  "models_capacitors"]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in continuous]
    lines += [f".include {COMBINED}/corners/{corner.process}.spice",
              f".include {COMBINED}/corners/{corner.process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {COMBINED}/rescap/res_{passives}__cap_{passives}__lin.spice",
              f".option seed={seed}", f".temp {temp:g}"]
    return lines, vdd


def deck(corner, seed):
    lines, vdd = header(corner, seed)
    body = (ROOT / "benches/step.spice").read_text().splitlines()
    out = [body[0]] + lines
    for line in body[1:]:
        lower = line.strip().lower()
        if lower.startswith(".lib"):
            continue
        if lower.startswith(".param vdd"):
            line = f".param vdd={vdd}"
        if lower.startswith("write step.raw"):
            line += " v(xdut.xota.o1p) v(xdut.xota.o1n)"
        if lower.startswith("save "):
            line += " v(xdut.xota.o1p) v(xdut.xota.o1n)"
        out.append(line.replace("$ROOT", str(ROOT)))
        if lower == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def run(corner, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step.sp").write_text(deck(corner, seed))
    result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"seed {seed}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    vectors = read_raw(folder / "step.raw")
    holds = measure_holds(vectors)
    time = vectors["time"]
    o1 = (np.interp(END_OF_TRACK, time, vectors["v(xdut.xota.o1p)"])
          - np.interp(END_OF_TRACK, time, vectors["v(xdut.xota.o1n)"]))
    return seed, holds, o1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/step_mismatch.py")
    add_arguments(parser)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args(argv)

    conditions = from_arguments(args, "step_mismatch")
    if conditions is None:
        return 2
    out = args.out or Path(tempfile.mkdtemp(prefix="step_mismatch_"))
    seeds = range(1, args.samples + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run(conditions, seed, out / f"seed_{seed}"), seeds))

    ts = []
    o1 = []
    for seed, holds, o1_diff in results:
        figures = " ".join(f"{hold.polarity} ts {hold.ts_ns:.2f} ns error {hold.hold_error_pct:.4f} %"
                           for hold in holds)
        print(f"seed {seed:2d}: {figures}, o1p - o1n {o1_diff * 1e3:.3f} mV at the end of track")
        ts += [hold.ts_ns for hold in holds]
        o1.append(o1_diff * 1e3)
    print(f"# {' '.join(conditions.signoff_arguments())}, {len(results)} samples, runs in {out}")
    print(f"ts_ns_max = {max(ts):.4g}")
    print(f"ts_ns_mean = {sum(ts) / len(ts):.4g}")
    print(f"o1_diff_mv_sigma = {float(np.std(o1, ddof=1)):.4g}")
    print(f"o1_diff_mv_max = {max(abs(value) for value in o1):.4g}")
    return 0 if all(math.isfinite(value) for value in ts) else 1


if __name__ == "__main__":
    sys.exit(main())
