import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from portage_hold.settling import measure_holds, read_raw  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = Path(folder) / "step.raw"
    if not path.is_file():
        raise ValueError(f"{path} is missing")

    holds = measure_holds(read_raw(path))

    # Every figure is computed before the first is printed, so a failure prints none.
    for hold in holds:
        print(f"# {hold.polarity} hold from {hold.start * 1e9:.4f} ns: sampled {hold.vin_sampled:.5f} V, "
              f"held {hold.vout_sampled:.5f} V, final {hold.final:.5f} V, output common mode "
              f"{hold.cm_end_error_mv:.3g} mV from VDD/2 at its end")
        print(f"ts_ns = {hold.ts_ns:.4g}")
        print(f"hold_error_pct = {hold.hold_error_pct:.4g}")
        print(f"out_cm_error_mv = {hold.cm_error_mv:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        sys.exit(1)
