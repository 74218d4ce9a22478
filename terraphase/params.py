import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from terraphase import kit


SUPPLY = 1.2
FS_MHZ = 100.0


class ParameterError(ValueError):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    ng: int = 1

    @property
    def model(self):
        return kit.MODELS[self.kind]


@dataclass(frozen=True)
class Inverter:
    nmos: Device
    pmos: Device


@dataclass(frozen=True)
class Escape:
    sense: Device
    load: Device
    kick: Device


@dataclass(frozen=True)
class Segment:
    w: float
    l: float


@dataclass(frozen=True)
class Trim:
    weights: tuple
    switch: Device
    target_mhz: float
    window_pct: float
    code: int

    @property
    def bits(self):
        return len(self.weights)

    @property
    def codes(self):
        return 2 ** self.bits


@dataclass(frozen=True)
class Control:
    segment: Segment
    r1_segments: int
    r2_segments: int
    r2_return: str
    decap: Device
    trim: Trim


@dataclass(frozen=True)
class Input:
    common_mode: float
    swing: float
    sine_amplitude: float

    @property
    def lowest(self):
        return self.common_mode - self.swing

    @property
    def highest(self):
        return self.common_mode + self.swing


@dataclass(frozen=True)
class Readout:
    clock: Inverter
    tail: Device
    input: Device
    latch: Inverter
    reset: Device
    nor: Inverter
    hold: Inverter
    counter: Inverter


@dataclass(frozen=True)
class Clock:
    unit: Inverter
    units: tuple


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    stages: int
    closure: str
    main: Inverter
    aux: Inverter
    startup: Inverter
    escape: Escape
    buffer: Inverter
    control: Control
    input: Input
    guard_clearance: float
    readout: Readout
    slices: int
    clock: Clock


# READING

def load(path):
    return build(read(path))


def read(path):
    """The parameter set's table; a set with a base holds only what it changes in that one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(str(path), f"cannot read the parameter file ({error.strerror})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(str(path), f"not a valid parameter file ({error})") from error
    base = table.pop("base", None)
    if base is None:
        return table
    if not isinstance(base, str):
        raise ParameterError("base", f"expected the name of a parameter file, found {base!r}")
    merged = read(path.parent / base)
    merge(merged, table)
    return merged


def merge(base, changes):
    for key, value in changes.items():
        if isinstance(value, dict) and isinstance(base.get(key), dict):
            merge(base[key], value)
        else:
            base[key] = value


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

    readout = _readout(table)
    slices = _integer(table, "half.slices")
    if slices != stages:
        raise ParameterError("half.slices", f"{slices} readout slices on a ring of {stages} stages, a half reads every stage once")
    halves = _lookup(table, "pair.halves")
    if not isinstance(halves, list) or len(halves) != 2:
        raise ParameterError("pair.halves", f"expected the stage counts of the two halves, found {halves!r}")
    for side, count in zip("pn", halves):
        if count != stages:
            raise ParameterError("pair.halves", f"the {side} half has {count!r} stages against {stages}, the pair places one half cell twice")

    main = _inverter(table, "stage.main")
    return Design(
        name=name,
        kit=kit_name,
        stages=stages,
        closure=closure,
        main=main,
        aux=_inverter(table, "stage.aux"),
        startup=_stopped_pattern(table, main),
        escape=_escape(table),
        buffer=_inverter(table, "buffer"),
        control=_control(table),
        input=_input(table),
        guard_clearance=_clearance(table, "guard.clearance"),
        readout=readout,
        slices=slices,
        clock=_clock(table, readout, slices),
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


def _segments(table, dotted):
    value = _lookup(table, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 1:
        raise ParameterError(dotted, f"{value!r} is no whole number of unit segments")
    return int(value)


def _number(table, dotted, what):
    value = _lookup(table, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(dotted, f"expected {what}, found {value!r}")
    return float(value)


def _volts(table, dotted, low, high):
    value = _lookup(table, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(dotted, f"expected a voltage, found {value!r}")
    if not low <= value <= high:
        raise ParameterError(dotted, f"{value} V is outside {low} to {high} V")
    return float(value)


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
    return Device(kind, w, l, _fingers(table, dotted, kind, w))


def _fingers(table, dotted, kind, w):
    # One finger unless the set gives ng. The PCell draws a finger that is off
    # the drawing grid without contacts, so each finger must be on it too.
    if "ng" not in _lookup(table, dotted):
        return 1
    ng = _integer(table, f"{dotted}.ng")
    if ng < 1:
        raise ParameterError(f"{dotted}.ng", f"{ng} fingers, a device needs at least one")
    finger = w / ng
    if finger < kit.MIN_W[kind]:
        raise ParameterError(f"{dotted}.ng", f"{ng} fingers of {finger:g} um are under the kit's minimum width {kit.MIN_W[kind]} um")
    nanometres = w * 1000 / ng
    if abs(nanometres - round(nanometres / kit.GRID_NM) * kit.GRID_NM) > 1e-6:
        raise ParameterError(f"{dotted}.ng", f"{ng} fingers of {finger:g} um are off the {kit.GRID_NM} nm drawing grid")
    return ng


def _clearance(table, dotted):
    value = _length(table, dotted)
    if value < 0:
        raise ParameterError(dotted, f"{value} um puts the guard ring inside what it should enclose")
    if value < kit.NWELL_TO_PTAP:
        raise ParameterError(dotted, f"{value} um leaves the guard ring's substrate tie closer to the enclosed NWell than the kit's {kit.NWELL_TO_PTAP} um")
    return value


def _control(table):
    w = _length(table, "control.segment.w")
    l = _length(table, "control.segment.l")
    if w < kit.MIN_W["rppd"]:
        raise ParameterError("control.segment.w", f"{w} um is under the kit's minimum rppd width {kit.MIN_W['rppd']} um")
    if l < kit.MIN_L["rppd"]:
        raise ParameterError("control.segment.l", f"{l} um is under the kit's minimum rppd length {kit.MIN_L['rppd']} um")
    r2_return = _text(table, "control.r2_return")
    if r2_return not in ("vdd", "vss"):
        raise ParameterError("control.r2_return", f"'{r2_return}' is neither vdd nor vss")
    if r2_return != "vss":
        raise ParameterError("control.r2_return", "the trim bank's NMOS switches sit at R2's return, which must be vss for them to turn on")
    return Control(
        segment=Segment(w, l),
        r1_segments=_segments(table, "control.r1.segments"),
        r2_segments=_segments(table, "control.r2.segments"),
        r2_return=r2_return,
        decap=_device(table, "control.decap", "nmos"),
        trim=_trim(table),
    )


def _trim(table):
    listed = _lookup(table, "control.trim.weights")
    if not isinstance(listed, list) or not listed:
        raise ParameterError("control.trim.weights", f"expected a list of segment counts, found {listed!r}")
    weights = []
    for k, value in enumerate(listed):
        name = f"control.trim.weights[{k}]"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 1:
            raise ParameterError(name, f"{value!r} is no whole number of unit segments")
        if weights and value != 2 * weights[-1]:
            raise ParameterError(name, f"{int(value)} segments is not twice bit {k - 1}'s {weights[-1]}, the bank is binary")
        weights.append(int(value))
    target = _number(table, "control.trim.target_mhz", "a frequency in MHz")
    if not 0 < target < FS_MHZ / 2:
        raise ParameterError("control.trim.target_mhz", f"{target} MHz is outside 0 < fVCO < fs/2 = {FS_MHZ / 2} MHz")
    window = _number(table, "control.trim.window_pct", "a percentage")
    if not 0 < window < 100:
        raise ParameterError("control.trim.window_pct", f"{window} % is no window around the target")
    code = _integer(table, "control.trim.code")
    if not 0 <= code < 2 ** len(weights):
        raise ParameterError("control.trim.code", f"{code} is outside the {len(weights)}-bit codes 0 to {2 ** len(weights) - 1}")
    return Trim(tuple(weights), _device(table, "control.trim.switch", "nmos"), target, window, code)


def _input(table):
    common_mode = _volts(table, "input.common_mode", 0.0, SUPPLY)
    swing = _volts(table, "input.swing", 0.0, SUPPLY)
    if swing == 0 or common_mode - swing < 0 or common_mode + swing > SUPPLY:
        raise ParameterError("input.swing", f"{swing} V around {common_mode} V leaves the 0 to {SUPPLY} V supply or spans nothing")
    amplitude = _volts(table, "input.sine_amplitude", 0.0, swing)
    if amplitude == 0:
        raise ParameterError("input.sine_amplitude", "a sine of 0 V carries no signal")
    return Input(common_mode, swing, amplitude)


# START-UP
# The C-element leaves the stopped pattern only if each of its series devices
# is as strong as the main inverter it overpowers. A running ring must hold
# its stall node low, so one sense device must outpull the load: at twice the
# load's W/L an NMOS sense carries about six times its current at equal drive.

LOAD_MARGIN = 2.0

# Ratios of drawn sizes compare within this tolerance, so that equal
# strengths at other lengths read equal.
RATIO_TOLERANCE = 1e-9


def strength(device):
    return device.w / device.l


def _stopped_pattern(table, main):
    startup = _inverter(table, "startup")
    for side in ("nmos", "pmos"):
        own, other = getattr(startup, side), getattr(main, side)
        if strength(own) < strength(other) * (1 - RATIO_TOLERANCE):
            raise ParameterError(
                f"startup.{side}.w",
                f"W/L {strength(own):.3g} is under the main inverter's {strength(other):.3g}, "
                "the C-element cannot break the stopped pattern",
            )
    return startup


def _escape(table):
    sense = _device(table, "startup.sense", "nmos")
    load = _device(table, "startup.load", "pmos")
    kick = _device(table, "startup.kick", "nmos")
    if strength(load) * LOAD_MARGIN > strength(sense) * (1 + RATIO_TOLERANCE):
        raise ParameterError(
            "startup.load.l",
            f"W/L {strength(load):.3g} is over half a sense device's {strength(sense):.3g}, "
            "a running ring could not hold the kick off and the ring would stay held",
        )
    return Escape(sense, load, kick)


def _readout(table):
    return Readout(
        clock=_inverter(table, "readout.clock"),
        tail=_device(table, "readout.tail", "pmos"),
        input=_device(table, "readout.input", "pmos"),
        latch=_inverter(table, "readout.latch"),
        reset=_device(table, "readout.reset", "nmos"),
        nor=_inverter(table, "readout.nor"),
        hold=_inverter(table, "readout.hold"),
        counter=_inverter(table, "readout.counter"),
    )


def _inverter(table, dotted):
    nmos = _device(table, f"{dotted}.nmos", "nmos")
    pmos = _device(table, f"{dotted}.pmos", "pmos")
    if nmos.l != pmos.l:
        raise ParameterError(f"{dotted}.pmos.l", f"{pmos.l} um differs from {dotted}.nmos.l {nmos.l} um, the pair shares one gate")
    return Inverter(nmos, pmos)


# CLOCK BUFFER
# Loads are counted in unit inverters, the buffer's own unit, which is the
# slice's clock inverter. One extracted slice draws 4.9 times a unit's input
# charge on a rising clock edge at tt, its gates and its clock wire together
# (half note, section Clock buffer). A fan-out of four per stage kept the edge
# at the slices of the extracted half within 61 to 132 ps, where the buffer
# of fan-out 9.8 gave 149 to 347 ps.

SLICE_CLOCK_UNITS = 4.9
MAX_FANOUT = 4.0


def fanouts(clock, slices):
    """Each stage's load over its own input, in unit inverters, from clk to the slices."""
    loads = list(clock.units[1:]) + [slices * SLICE_CLOCK_UNITS]
    return [load / count for count, load in zip(clock.units, loads)]


def _clock(table, readout, slices):
    # The unit is the slice's own clock inverter, so that the buffer's rows
    # line up with the slices'.
    unit = readout.clock
    listed = _lookup(table, "half.clock.units")
    if not isinstance(listed, list) or not listed:
        raise ParameterError("half.clock.units", f"expected unit counts per stage, found {listed!r}")
    for k, count in enumerate(listed):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ParameterError(f"half.clock.units[{k}]", f"{count!r} is no whole number of unit inverters")
    if len(listed) % 2:
        raise ParameterError("half.clock.units", f"{len(listed)} stages invert the clock, the chain needs an even count")
    clock = Clock(unit, tuple(listed))
    for k, fanout in enumerate(fanouts(clock, slices)):
        if fanout > MAX_FANOUT:
            raise ParameterError(
                f"half.clock.units[{k}]",
                f"stage {k} drives {fanout:.2f} times its own input, over the buffer's bound of {MAX_FANOUT:g}",
            )
    return clock
