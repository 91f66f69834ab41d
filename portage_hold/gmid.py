import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent.parent / "data" / "gmid"
REGENERATE = "python3 scripts/gmid_sweep.py"
MOS_COLUMNS = ("l_um", "w_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f")
RESISTOR_COLUMNS = ("l_um", "w_um", "r_ohm")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    length: float             # um
    gm_id: float              # 1/V
    vgs: float                # V, magnitude
    current_density: float    # A per um of width
    cgg_density: float        # F per um of width, overlaps included
    gds_id: float             # 1/V

    def width(self, current):
        return current / self.current_density


def _read(path, required):
    path = Path(path)
    hint = f"regenerate it with `{REGENERATE}`"
    if not path.is_file():
        raise TableError(f"gm/ID table {path} is missing, {hint}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"gm/ID table {path} is unreadable ({error}), {hint}")
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise TableError(f"gm/ID table {path} lacks its comment, header or rows, {hint}")

    names = [name.strip() for name in lines[1].split(",")]
    missing = [name for name in required if name not in names]
    if missing:
        raise TableError(f"gm/ID table {path} has no column {', '.join(missing)}, {hint}")
    try:
        data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise TableError(f"gm/ID table {path} is garbled ({error}), {hint}")
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise TableError(f"gm/ID table {path} is garbled (ragged or non-finite rows), {hint}")
    return path, {name: data[:, index] for index, name in enumerate(names)}


class DeviceTable:
    def __init__(self, path):
        self.path, columns = _read(path, MOS_COLUMNS)
        self.lengths = np.unique(columns["l_um"])
        self._curves = {}
        for length in self.lengths:
            rows = columns["l_um"] == length
            order = np.argsort(columns["vgs_v"][rows])
            curve = {name: values[rows][order] for name, values in columns.items()}
            if len(order) < 2 or np.any(curve["id_a"] <= 0) or np.any(curve["w_um"] <= 0):
                raise TableError(f"gm/ID table {self.path} has an unusable curve at "
                                 f"L {length:g} um, regenerate it with `{REGENERATE}`")
            self._curves[float(length)] = curve

    def _at_length(self, length, gm_id):
        curve = self._curves[length]
        ratio = curve["gm_s"] / curve["id_a"]

        # Take the crossing nearest strong inversion, because short devices
        # show a non-monotonic gm/ID in weak inversion.
        above = ratio >= gm_id
        crossings = np.nonzero(above[:-1] & ~above[1:])[0]
        if len(crossings) == 0:
            raise ValueError(f"gm/ID {gm_id:g} is outside {ratio.min():.3g} to "
                             f"{ratio.max():.3g} at L {length:g} um in {self.path}")
        i = crossings[-1]
        fraction = (ratio[i] - gm_id) / (ratio[i] - ratio[i + 1])

        def blend(values, logarithmic=False):
            if logarithmic:
                return math.exp(np.log(values[i]) + fraction * (np.log(values[i + 1]) - np.log(values[i])))
            return values[i] + fraction * (values[i + 1] - values[i])

        width = curve["w_um"]
        return {"vgs": blend(curve["vgs_v"]),
                "current_density": blend(curve["id_a"] / width, logarithmic=True),
                "cgg_density": blend(curve["cgg_f"] / width),
                "gds_id": blend(curve["gds_s"] / curve["id_a"], logarithmic=True)}

    def point(self, length, gm_id):
        low, high = self.lengths[0], self.lengths[-1]
        if not low - 1e-9 <= length <= high + 1e-9:
            raise ValueError(f"L {length:g} um is outside {low:g} to {high:g} um in {self.path}")
        exact = np.nonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-9))[0]
        if len(exact):
            values = self._at_length(float(self.lengths[exact[0]]), gm_id)
            return OperatingPoint(length, gm_id, **values)

        # Between tabulated lengths: current density and gds/ID follow a
        # power of L, while cgg per width is close to linear in L.
        upper = int(np.searchsorted(self.lengths, length))
        short, long = float(self.lengths[upper - 1]), float(self.lengths[upper])
        first, second = self._at_length(short, gm_id), self._at_length(long, gm_id)
        linear = (length - short) / (long - short)
        power = math.log(length / short) / math.log(long / short)
        values = {}
        for name in first:
            if name in ("current_density", "gds_id"):
                values[name] = first[name] * (second[name] / first[name]) ** power
            else:
                values[name] = first[name] + linear * (second[name] - first[name])
        return OperatingPoint(length, gm_id, **values)


class ResistorTable:
    def __init__(self, path):
        self.path, columns = _read(path, RESISTOR_COLUMNS)
        order = np.argsort(columns["l_um"])
        self.lengths = columns["l_um"][order]
        self.resistances = columns["r_ohm"][order]
        widths = np.unique(columns["w_um"])
        if len(widths) != 1 or np.any(np.diff(self.resistances) <= 0):
            raise TableError(f"resistor table {self.path} must hold one width and a rising "
                             f"R(L), regenerate it with `{REGENERATE}`")
        self.width = float(widths[0])

    def resistance(self, length):
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise ValueError(f"L {length:g} um is outside the resistor table {self.path}")
        return float(np.interp(length, self.lengths, self.resistances))

    def length(self, resistance):
        low, high = self.resistances[0], self.resistances[-1]
        if not low <= resistance <= high:
            raise ValueError(f"{resistance:.4g} Ohm is outside {low:.4g} to {high:.4g} Ohm "
                             f"at W {self.width:g} um in {self.path}")
        return float(np.interp(resistance, self.resistances, self.lengths))


def load_tables(directory=TABLE_DIR, corner="tt"):
    directory = Path(directory)
    return {"nfet_01v8": DeviceTable(directory / f"nfet_01v8_{corner}.csv"),
            "pfet_01v8": DeviceTable(directory / f"pfet_01v8_{corner}.csv"),
            "res_high_po": ResistorTable(directory / f"res_high_po_{corner}.csv")}
