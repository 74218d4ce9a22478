import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from terraphase import kit


class ParameterError(ValueError):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float

    @property
    def model(self):
        return kit.MODELS[self.kind]


@dataclass(frozen=True)
class Inverter:
    nmos: Device
    pmos: Device


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    stages: int
    closure: str
    main: Inverter
    aux: Inverter
    startup: Inverter


# READING

def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(str(path), f"cannot read the parameter file ({error.strerror})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(str(path), f"not a valid parameter file ({error})") from error
    return build(table)


def build(table):
    name = _text(table, "design.name")
    kit_name = _text(table, "design.kit")
    if kit_name != kit.NAME:
        raise ParameterError("design.kit", f"unknown kit '{kit_name}', the generator draws on {kit.NAME}")

    stages = _integer(table, "ring.stages")
    if stages < 3:
        raise ParameterError("ring.stages", f"{stages} stages, a ring needs at least 3")
    closure = _text(table, "ring.closure")
    if closure not in ("crossed", "straight"):
        raise ParameterError("ring.closure", f"'{closure}' is neither crossed nor straight")
    needed = oscillating_closure(stages)
    if closure != needed:
        raise ParameterError(
            "ring.closure",
            f"a {closure} closure of {stages} stages latches instead of oscillating, {stages} stages need {needed}",
        )

    return Design(
        name=name,
        kit=kit_name,
        stages=stages,
        closure=closure,
        main=_inverter(table, "stage.main"),
        aux=_inverter(table, "stage.aux"),
        startup=_inverter(table, "startup"),
    )


def oscillating_closure(stages):
    # Each stage inverts the differential signal, so the loop needs one more
    # inversion from the closure when the count is even.
    return "crossed" if stages % 2 == 0 else "straight"


# FIELDS

def _lookup(table, dotted):
    node = table
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(dotted, "missing from the parameter set")
        node = node[key]
    return node


def _text(table, dotted):
    value = _lookup(table, dotted)
    if not isinstance(value, str):
        raise ParameterError(dotted, f"expected text, found {value!r}")
    return value


def _integer(table, dotted):
    value = _lookup(table, dotted)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(dotted, f"expected a whole number, found {value!r}")
    return value


def _length(table, dotted):
    value = _lookup(table, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(dotted, f"expected a length in um, found {value!r}")
    nanometres = value * 1000
    if abs(nanometres - round(nanometres / kit.GRID_NM) * kit.GRID_NM) > 1e-6:
        raise ParameterError(dotted, f"{value} um is off the {kit.GRID_NM} nm drawing grid")
    return float(value)


def _device(table, dotted, kind):
    w = _length(table, f"{dotted}.w")
    l = _length(table, f"{dotted}.l")
    if w < kit.MIN_W[kind]:
        raise ParameterError(f"{dotted}.w", f"{w} um is under the kit's minimum width {kit.MIN_W[kind]} um")
    if l < kit.MIN_L[kind]:
        raise ParameterError(f"{dotted}.l", f"{l} um is under the kit's minimum length {kit.MIN_L[kind]} um")
    return Device(kind, w, l)


def _inverter(table, dotted):
    nmos = _device(table, f"{dotted}.nmos", "nmos")
    pmos = _device(table, f"{dotted}.pmos", "pmos")
    if nmos.l != pmos.l:
        raise ParameterError(f"{dotted}.pmos.l", f"{pmos.l} um differs from {dotted}.nmos.l {nmos.l} um, the pair shares one gate")
    return Inverter(nmos, pmos)
