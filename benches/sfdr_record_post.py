import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from portage_hold.held_record import COUNTED, RecordError, deck_reltol, held_samples, record_sfdr  # noqa: E402
from portage_hold.model import coherent_bin  # noqa: E402
from portage_hold.settling import RawFileError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NEAR = 0.4995  # the model's near-Nyquist tone, as a share of the rate
RATE = 10e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    path = Path(folder) / "sfdr_record.raw"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    vectors = {name.lower(): values for name, values in read_raw(path).items()}
    missing = [name for name in ("time", "v(phi2)", "v(voutp)", "v(voutn)") if name not in vectors]
    if missing:
        raise RecordError(f"{path} has no vector {', '.join(missing)}")

    samples, _ = held_samples(vectors["time"], vectors["v(phi2)"], vectors["v(voutp)"], vectors["v(voutn)"])
    tone_bin = coherent_bin(COUNTED, NEAR)
    sfdr, amplitude = record_sfdr(samples, tone_bin)
    reltol = deck_reltol(ROOT / "benches" / "sfdr_record.spice")

    print(f"# {COUNTED} held samples read where phi2 starts to fall, bin {tone_bin}, reltol {reltol:g}")
    print(f"tone_mhz = {tone_bin * RATE / COUNTED / 1e6:.6g}")
    print(f"held_amplitude_v = {amplitude:.5g}")
    print(f"sfdr_db = {sfdr:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RecordError, RawFileError) as error:
        print(f"sfdr_record_post: {error}", file=sys.stderr)
        sys.exit(1)
