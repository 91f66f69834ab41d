import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from portage_hold.kick import KickRefused, read_kick  # noqa: E402

NODES = ("o1", "y")
REFUSED_OPERATING_POINT = "# the operating point is not the clocked one"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # The fixture stops the deck before the kicks when the static hold is not the clocked one.
    # That is the circuit's failure, so the rows fail as unmeasured.
    log = folder / "run.log"
    if log.is_file() and REFUSED_OPERATING_POINT in log.read_text(errors="replace"):
        print("# the deck refused its operating point, so no kick was run and no kick figure is printed")
        return

    for node in NODES:
        for suffix in ("raw", "txt"):
            if not (folder / f"kick_{node}.{suffix}").is_file():
                raise ValueError(f"{folder / f'kick_{node}.{suffix}'} is missing")

    # A refused kick is the circuit's failure, not the bench's: it prints no kick figure and
    # exits 0, so that the rows fail as unmeasured. Every kick is read before the first figure is
    # printed, because a figure of one loop would otherwise stand for both.
    kicks, refused = {}, []
    for node in NODES:
        try:
            kicks[node] = read_kick(folder / f"kick_{node}.raw", folder / f"kick_{node}.txt")
        except KickRefused as reason:
            refused.append(f"# kick into {node}: {reason}")
    if refused:
        print("\n".join(refused))
        print("# no kick figure is printed")
        return

    for node, kick in kicks.items():
        tail = f"{1e9 * kick.tail_tau:.4g} ns" if not math.isnan(kick.tail_tau) else "not reached"
        print(f"# kick into {node}: peak {1e3 * kick.peak:.4g} mV {1e9 * kick.peak_time:.3g} ns after the onset, "
              f"decay {1e9 * kick.tau:.4g} ns, {kick.ring_pct:.3g}% past the rest level, "
              f"tail from 2% to 0.2% of the peak {tail}")
        print(f"kick_tau_ratio = {kick.tau_ratio:.4g}")
        print(f"kick_ring_pct = {kick.ring_pct:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"loop_cm_post: {error}", file=sys.stderr)
        sys.exit(1)
