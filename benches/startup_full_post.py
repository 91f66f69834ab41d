import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from portage_hold.settling import read_raw  # noqa: E402
from portage_hold.startup import measure_excursion  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = Path(folder) / "startup_full.raw"
    if not path.is_file():
        raise ValueError(f"{path} is missing")

    found = measure_excursion(read_raw(path))
    print(f"# output common mode settled from {found.settle * 1e6:.4g} us; lowest plate {found.minimum_plate}; "
          f"highest plate level {found.highest:.4g} V")
    print(f"sum_min_v = {found.minimum:.4g}")
    print(f"sum_min_us = {found.minimum_time * 1e6:.4g}")
    print(f"sum_below_ns = {found.below * 1e9:.4g}")
    print(f"sum_below_last_us = {found.last_below * 1e6:.4g}")
    print(f"sum_settled_min_v = {found.settled_minimum:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"startup_full_post: {error}", file=sys.stderr)
        sys.exit(1)
