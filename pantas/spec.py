"""Corners and rows of the specification, read from the locked limits file."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tha.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SKEWS = ("typ", "bcs", "wcs")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vcc: float
    temp_c: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)

    @property
    def vdd_logic(self):
        return self.param("vdd_logic")

    @property
    def clock_cm_below_vcc(self):
        return self.param("clock_cm_below_vcc")

    def param(self, key):
        if key not in self.params:
            raise SpecError(f"corner {self.name}: parameter {key} is missing")
        return self.params[key]

    def library_lines(self, models):
        """The kit's .lib lines for this corner, models being the kit's ngspice models folder."""
        return [f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
                f".lib {models}/cornerMOSlv.lib mos_{self.process}",
                f".lib {models}/cornerRES.lib res_{self.res}",
                f".lib {models}/cornerCAP.lib cap_{self.cap}"]


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0


@dataclass(frozen=True)
class Spec:
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner named {name}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"no row named {name}")

    def limit(self, name):
        """The one bound of a row, minimum or maximum."""
        row = self.row(name)
        bounds = [value for value in (row.minimum, row.maximum) if value is not None]
        if len(bounds) != 1:
            raise SpecError(f"row {name} has {len(bounds)} bounds, not one")
        return bounds[0]


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _choice(table, key, choices, where, default=None):
    value = table.get(key, default)
    if value not in choices:
        raise SpecError(f"{where}: {key} = {value!r} is not one of {', '.join(choices)}")
    return value


def read_toml(path, error, what):
    """A TOML file's tables; an unreadable or garbled file raises error, naming what the file is."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{what} {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{what} {path}: {failure}") from None


def load(path=LIMITS):
    path = Path(path)
    data = read_toml(path, SpecError, "limits file")

    corners = []
    for index, table in enumerate(data.get("corner", [])):
        where = f"{path.name}, corner {table.get('name', index)}"
        if not isinstance(table.get("name"), str):
            raise SpecError(f"{where}: name is missing")
        params = table.get("params", {})
        if not isinstance(params, dict):
            raise SpecError(f"{where}: params is not a table")
        corners.append(Corner(
            name=table["name"],
            process=_choice(table, "process", PROCESSES, where),
            vcc=_number(table, "vdd", where),
            temp_c=_number(table, "temp", where),
            res=_choice(table, "res", SKEWS, where, "typ"),
            cap=_choice(table, "cap", SKEWS, where, "typ"),
            hbt=_choice(table, "hbt", SKEWS, where, "typ"),
            params={key: _number(params, key, where) for key in params}))
    if not corners:
        raise SpecError(f"limits file {path}: no [[corner]] tables")
    if corners[0].name != "tt":
        raise SpecError(f"limits file {path}: the first corner is {corners[0].name}, not tt")

    rows = []
    for index, table in enumerate(data.get("spec", [])):
        where = f"{path.name}, row {table.get('name', index)}"
        for key in ("name", "figure", "unit"):
            if not isinstance(table.get(key), str):
                raise SpecError(f"{where}: {key} is missing")
        bounds = {key: _number(table, key, where) for key in ("min", "max") if key in table}
        if not bounds:
            raise SpecError(f"{where}: neither min nor max")
        rows.append(Row(name=table["name"], figure=table["figure"], unit=table["unit"],
                        minimum=bounds.get("min"), maximum=bounds.get("max"),
                        stretch=bool(table.get("stretch", False)),
                        corners=tuple(table.get("corners", ())), samples=int(table.get("samples", 0))))
    if not rows:
        raise SpecError(f"limits file {path}: no [[spec]] rows")
    return Spec(corners=tuple(corners), rows=tuple(rows))
