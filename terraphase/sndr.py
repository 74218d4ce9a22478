import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from terraphase import params, spectrum
from terraphase.tuning import Search, TuningError, column, held_reading, read_table, search_runs

RECORD = 1024
SIGNAL_BIN = 3
PERIOD = 10e-9
START = 300e-9
FIRST_EDGE = PERIOD / 2
RAMP = 5e-9
LOAD = 5e-15
SHARPNESS = 35
HALVES = {"p": 1, "n": -1}
# The second flip-flop and the adder tree take each counter bit at the next
# clock edge, and until the adder tree is built it gets 1 ns of the period, so
# the bench reads 1 ns before the next edge (architecture, section Phase
# readout). The read at mid-period caught two bits between the rails at
# ss_cold, where the StrongARM took 4.8 ns to decide (sndr note).
READ_BEFORE = 1e-9
# A counter bit is settled within this fraction of a rail at the read. An
# unsettled bit counts by the middle of the supply, and each half may have a
# few. More than MOST_UNSETTLED points at the deck's timing instead.
SETTLED = 0.1
MOST_UNSETTLED = 8
# The second half's mismatch draw takes the sample's seed plus this.
SEED_OFFSET = 7919
NOISE_BAND = (1e6, 25e6)
RECORD_DATA = "record.data"
POWER_DATA = "power.data"
POWER_COLUMNS = ("code", "supply", "reached", "idd", "pin")
LOG_ERRORS = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*error:|no such command", re.I | re.M)


class SndrError(ValueError):
    pass


# DECK

@dataclass(frozen=True)
class Settings:
    reltol: float = 1e-4
    tmax: float = 500e-12
    trtol: float = 7
    method: str = "trap"
    clock: str = "pulse"
    abstol: float = 1e-12
    itl4: int = 10

    def lines(self):
        found = [f".option reltol={self.reltol:g}"]
        defaults = {"trtol": 7, "method": "trap", "abstol": 1e-12, "itl4": 10}
        for name, default in defaults.items():
            value = getattr(self, name)
            if value != default:
                found.append(f".option {name}={value:g}" if not isinstance(value, str) else f".option {name}={value}")
        return found


# Named settings. The bench runs "bench"; "reference" is the setting that
# every other one is judged against. abstol and itl4 carry reltol 1e-3 through
# the trim bank's shorted chains, where it stopped on a time step too small
# without them (sndr note, section Simulator settings).
SETTINGS = {
    "reference": Settings(reltol=1e-4, tmax=100e-12),
    "bench": Settings(reltol=1e-3, tmax=500e-12, abstol=1e-10, itl4=100),
}


def read_instants(record=RECORD):
    """READ_BEFORE ahead of the clock edge after each of the record's edges."""
    return START + FIRST_EDGE + PERIOD * (1 + np.arange(record)) - READ_BEFORE


def record_end(record=RECORD):
    return read_instants(record)[-1] + READ_BEFORE


def deck(design, sign, settings=SETTINGS["bench"], code=None, record=RECORD, search=True):
    """One half of the pair: the trim search with the clock held, then the record."""
    stages = design.stages
    trim = design.control.trim
    held = trim.code if code is None else code
    outputs = " ".join(f"y{k}" for k in range(stages))
    pins = " ".join(f"trim{b}" for b in range(trim.bits))
    saved = " ".join(f"v(y{k})" for k in range(stages))
    lines = [f"sndr record of the {'p' if sign > 0 else 'n'} half of the pair"]

    lines += ["", "* SETTINGS"] + settings.lines() + [f".param tmax={settings.tmax:g}"]

    lines += [
        "",
        "* RECORD AND INPUT",
        "* The sine starts at the end of the start window and fills signal_bin",
        "* whole periods of the record. search=1 holds the input at common_mode.",
        f".param record={record} signal_bin={SIGNAL_BIN} period={PERIOD:g} start={START:g}",
        f".param common_mode={design.input.common_mode:g} amplitude={design.input.sine_amplitude:g} sign={sign}",
        f".param first_edge={FIRST_EDGE:g} ramp={RAMP:g} search=0 clocked=1",
        ".param frequency={signal_bin/(record*period)}",
        f".param stop={record_end(record):g}",
    ]

    lines += [
        "",
        "* TRIM SEARCH",
        "* The tuning bench's search for control.trim.target_mhz, on this half with its",
        "* clock held, at 1.2 V and 27 C. code is control.trim.code where no search runs.",
        f".param target={trim.target_mhz * 1e6:g} code={held} lead=60n slowest=22e6",
        ".param hunt={lead+4/slowest}",
        ".func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}",
    ]

    lines += [
        "",
        "* SUPPLY AND INPUT",
        "* The sine source sits on the ramped common mode, so that Vin carries the",
        "* whole input current. The supply and the input rise in 5 ns: with 1 ns the",
        "* run at tt and code 41 stopped on a time step too small in the trim bank",
        "* just after the ramp, and 2 or 5 ns ran through.",
        "Vdd vdd 0 pwl(0 0 {ramp} {vdd})",
        "Vbase base 0 pwl(0 0 {ramp} {common_mode})",
        "Vin vin base sin(0 {(1-search)*sign*amplitude} {frequency} {start})",
        "",
        "* CLOCK",
    ]
    if settings.clock == "pulse":
        lines += [
            "* Ideal 100 MHz pulse with 50 ps edges, as in the current bench.",
            ".param clock_edge=50p",
            "Vclk clk 0 pulse(0 {clocked*vdd} {first_edge-clock_edge/2} {clock_edge} {clock_edge} {period/2-clock_edge} {period})",
        ]
    else:
        lines += [
            "* A tanh of a sine has no breakpoints, so the step does not restart small at",
            "* each edge as it does after a pulse source's corners. Its 10 to 90% edge",
            "* lasts 2.2/(2 pi sharpness) of a period, 100 ps at sharpness 35, and the",
            "* half's clock buffer sharpens it.",
            f".param sharpness={SHARPNESS}",
            "Bclk clk 0 v={clocked*vdd/2*(1+tanh(sharpness*sin(2*pi*(time-first_edge)/period)))}",
        ]

    lines += ["", "* TRIM PINS"]
    lines += [f"Vtrim{b} trim{b} 0 {{vdd*bit(code, {b})}}" for b in range(trim.bits)]
    lines += ["", "* DEVICE UNDER TEST", f"Xdut vin clk {pins} {outputs} vdd 0 vco_half"]
    lines += ["", "* COUNTER LOAD", "* About one adder input and its wire, as in the readout bench."]
    lines += [f".param load={LOAD:g}"] + [f"Cy{k} y{k} 0 {{load}}" for k in range(stages)]

    lines += [
        "",
        "* ANALYSIS",
        f".save {saved} v(xdut.sample_clk) v(xdut.p0) v(xdut.n0) v(vin) i(vdd) i(vin)",
        ".tran 1n {search*hunt+(1-search)*stop} 0 {tmax} uic",
        ".csparam wait={lead}",
        ".csparam target={target}",
        ".csparam corner_vdd={vdd}",
        ".csparam from={start}",
        ".csparam to={stop}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        'set supply = "$&corner_vdd"',
    ]
    lines += _search(trim.bits) if search else [f"set held = {held}"]
    lines += [
        "",
        "* RECORD",
        "alterparam vdd=$supply",
        "alterparam search=0",
        "alterparam clocked=1",
        "alterparam code=$held",
        "reset",
        "run",
        "rusage trantime tranpoints accept rejected traniter",
        "let phase = v(xdut.p0) - v(xdut.n0)",
        "let supply_current = -i(vdd)",
        "let input_power = -v(vin) * i(vin)",
        f"wrdata {RECORD_DATA} {saved} v(xdut.sample_clk) phase",
        "let idd = 0",
        "let pin = 0",
        "meas tran idd avg supply_current from=$&from to=$&to",
        "meas tran pin avg input_power from=$&from to=$&to",
        "let reached = time[length(time) - 1]",
        f'echo "{" ".join(POWER_COLUMNS)}" > {POWER_DATA}',
        f'echo "$held $supply $&reached $&idd $&pin" >> {POWER_DATA}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _search(bits):
    weights = " ".join(str(2 ** b) for b in reversed(range(bits)))
    return [
        "",
        "* TRIM SEARCH",
        "* The largest code whose ring is not below the target, one bit per run from",
        "* the highest. The run at weight 0 measures whichever of code and code + 1 the",
        "* last bit left out, and the nearer of the two is held, as in the tuning bench.",
        "* reset brings back the corner's .temp, so temp is set after each. The search",
        "* integrates with gear, which reset drops again for the record: at tt and code",
        "* 41 the trapezoidal rule stopped on a time step too small in the trim bank just",
        "* after the supply's ramp.",
        "alterparam vdd=1.2",
        "alterparam search=1",
        "alterparam clocked=0",
        'echo "run code f" > search.data',
        "set count = 0",
        "set top = 0",
        "set code = 0",
        "set here = 0",
        "set next = 0",
        f"foreach weight {weights} 0",
        "  let sum = $top + $weight",
        '  set top = "$&sum"',
        "  if $weight gt 0",
        "    let trial = $code + $weight",
        "  else",
        "    let trial = $code + ($trial eq $code) * ($code lt $top)",
        "  end",
        '  set trial = "$&trial"',
        "  alterparam code=$trial",
        "  reset",
        "  option temp=27",
        "  option method=gear",
        "  run",
        "",
        "  * three periods after lead, or 0 Hz",
        "  let phase = v(xdut.p0) - v(xdut.n0)",
        "  let periods = 0",
        "  meas tran periods trig phase val=0 rise=1 td=$&wait targ phase val=0 rise=4 td=$&wait",
        "  let f = 0",
        "  if periods gt 0",
        "    let f = 3 / periods",
        "  end",
        "  let number = $count + 1",
        '  set count = "$&number"',
        '  echo "$count $trial $&f" >> search.data',
        "",
        "  * keep or drop the bit",
        "  if $weight gt 0",
        "    if f ge target",
        "      set code = $trial",
        "    end",
        "  end",
        "  if $trial eq $code",
        '    set here = "$&f"',
        "  else",
        '    set next = "$&f"',
        "  end",
        "end",
        "",
        "* nearer of code and code + 1",
        "let above = $code + ($next gt 0) * (abs($next - target) lt abs($here - target))",
        'set held = "$&above"',
    ]


# READING

def read_power(path):
    try:
        table = read_table(path)
        columns = {name: column(table, name, path) for name in POWER_COLUMNS}
    except TuningError as error:
        raise SndrError(str(error)) from error
    if len(columns["code"]) != 1:
        raise SndrError(f"{path}: {len(columns['code'])} rows, the bench writes one")
    found = {name: float(values[0]) for name, values in columns.items()}
    if not all(np.isfinite(value) for value in found.values()):
        raise SndrError(f"{path}: a value is not finite")
    return found


def read_record(path, stages):
    """Time, the counter bits of every phase and the slices' clock, as written by the deck."""
    try:
        table = read_table(path)
        time = column(table, "time", path)
        bits = np.array([column(table, f"v(y{k})", path) for k in range(stages)])
        clock = column(table, "v(xdut.sample_clk)", path)
    except TuningError as error:
        raise SndrError(str(error)) from error
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SndrError(f"{path}: time does not rise over two points or more")
    if not np.all(np.isfinite(bits)):
        raise SndrError(f"{path}: a counter bit is not finite")
    if not np.all(np.isfinite(clock)):
        raise SndrError(f"{path}: the slices' clock is not finite")
    return time, bits, clock


def check_search(path, held, trim, half):
    """The half's search judged as the tuning bench's: nearer reading, spread, nearer code and window."""
    try:
        codes, frequencies = search_runs(read_table(path), path, trim)
        return held_reading(half, Search(codes, frequencies, int(held)), trim)
    except TuningError as error:
        raise SndrError(str(error)) from error


# COUNTS

def counts(time, bits, clock, supply, record=RECORD):
    """Edges of each clock period, and the number of unsettled reads."""
    instants = read_instants(record)
    if time[-1] < instants[-1]:
        raise SndrError(f"the run reached {time[-1] * 1e9:.6g} ns, short of the last read at {instants[-1] * 1e9:.6g} ns")

    # The clock at the slices lags the source by its buffer. A read that finds
    # it above half the supply has met the next edge there.
    late = np.nonzero(np.interp(instants, time, clock) > supply / 2)[0]
    if len(late):
        raise SndrError(f"the read at {instants[late[0]] * 1e9:.6g} ns finds the slices' clock high, after the next edge")

    levels = np.array([np.interp(instants, time, bit) / supply for bit in bits])
    unsettled = np.abs(levels - 0.5) < 0.5 - SETTLED
    if unsettled.sum() > MOST_UNSETTLED:
        phase, sample = np.argwhere(unsettled)[0]
        raise SndrError(
            f"{unsettled.sum()} reads lie between the rails, more than {MOST_UNSETTLED}; the first is"
            f" counter bit y{phase} at {levels[phase, sample]:.3g} of the supply at sample {sample}"
        )
    return (levels > 0.5).sum(axis=0), int(unsettled.sum())


def frequency(count, stages, fs=spectrum.FS):
    """A half's mean ring frequency from its counts: 2 N edges a ring period."""
    return np.mean(count) * fs / (2 * stages)


# FIGURES

def half_power(power):
    return power["supply"] * power["idd"] + power["pin"]


def figures(code, powers, stages, fvcos, trims, unsettled=(0, 0)):
    # A longer record keeps the tone: bin 3 of 1024 is bin 24 of 8192.
    if len(code) % RECORD:
        raise SndrError(f"a record of {len(code)} samples is no whole number of {RECORD}-point records")
    signal_bin = SIGNAL_BIN * len(code) // RECORD
    analysis = spectrum.analyse(code, signal_bin)
    total = sum(half_power(power) for power in powers)
    found = [
        ("sndr_db", analysis.sndr_db),
        ("sfdr_db", analysis.sfdr_db),
        ("shaping_db", analysis.shaping_db),
        ("fom_db", spectrum.schreier_db(analysis.sndr_db, total)),
        ("signal_db", 10 * np.log10(spectrum.mean_square(analysis.signal, len(code)))),
        ("noise_db", 10 * np.log10(spectrum.band_power(code, *NOISE_BAND, signal_bin))),
        ("power_uw", total * 1e6),
    ]
    for h in (2, 3):
        found.append((f"hd{h}_dbc", 10 * np.log10(analysis.harmonics[h] / analysis.signal)))
        found.append((f"hd{h}_sign", 1.0 if analysis.phasors[h].real >= 0 else -1.0))
    for half, fvco, trim, reads in zip(HALVES, fvcos, trims, unsettled):
        found.append((f"fvco_{half}_mhz", fvco / 1e6))
        found.append((f"trim_{half}", trim))
        found.append((f"unsettled_{half}", reads))
    return found


def analyse(folder, stages, record=RECORD, trim=None):
    """Figures of both halves; with trim, each half's search is judged too."""
    folder = Path(folder)
    halves, powers, fvcos, trims, unsettled, spreads = [], [], [], [], [], []
    for half in HALVES:
        where = folder / half
        power = read_power(where / POWER_DATA)
        if trim is not None:
            spreads.append((f"trim_spread_{half}_pct", check_search(where / "search.data", power["code"], trim, half).spread_pct))
        time, bits, clock = read_record(where / RECORD_DATA, stages)
        try:
            count, reads = counts(time, bits, clock, power["supply"], record)
        except SndrError as error:
            raise SndrError(f"{where / RECORD_DATA}: {error}") from error
        halves.append(count)
        unsettled.append(reads)
        powers.append(power)
        fvcos.append(frequency(count, stages))
        trims.append(power["code"])
    code = halves[0] - halves[1]
    np.savetxt(folder / "code.data", np.column_stack([halves[0], halves[1], code]), fmt="%d", header="p n pair", comments="")
    spectrum.write(folder / "spectrum.data", code)
    try:
        return figures(code, powers, stages, fvcos, trims, unsettled) + spreads
    except spectrum.SpectrumError as error:
        raise SndrError(f"{folder}: {error}") from error


# SETTINGS CHECK
# A setting is judged on one record at tt against the reference setting's
# record of the same code (architecture, section CI time).
BOUNDS = {"signal_db": 0.2, "noise_db": 0.5, "shaping_db": 1.0}


def read_figures(path):
    """Figures as printed, one "name = value" a line, and comment lines starting with #."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SndrError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise SndrError(f"{path}:{number}: not a figure line")
        try:
            found[match[1]] = float(match[2])
        except ValueError as error:
            raise SndrError(f"{path}:{number}: {error}") from error
    return found


def compare(figures, reference):
    """Each bounded figure's distance from the reference, and the names of those past their bound."""
    distances, past = {}, []
    for name, bound in BOUNDS.items():
        for where, table in (("run", figures), ("reference", reference)):
            if name not in table or not np.isfinite(table[name]):
                raise SndrError(f"the {where} has no figure {name}")
        distances[name] = figures[name] - reference[name]
        if abs(distances[name]) > bound:
            past.append(name)
    return distances, past


# PICTURE

def plot(folder, path):
    """The spectrum of a run's pair code, as the post script wrote it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        table = read_table(Path(folder) / "spectrum.data")
        frequencies = column(table, "frequency", folder) / 1e6
        levels = column(table, "level_db", folder)
    except TuningError as error:
        raise SndrError(str(error)) from error
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    axis.semilogx(frequencies[1:], levels[1:], linewidth=0.8)
    axis.axvline(spectrum.BAND / 1e6, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power per bin (dB of one count squared)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "terraphase.sndr, make sndr-picture"})


# RUN

def write_decks(design, folder, header, netlist, seed, settings=SETTINGS["bench"], code=None, record=RECORD):
    """Both halves' decks around the corner's header and the extracted half; a code skips the search."""
    decks = {}
    for half, sign in HALVES.items():
        body = deck(design, sign, settings, code, record, search=code is None).split("\n", 1)
        lines = [body[0], f".include {header}"]
        if seed and half == "n":
            lines.append(f".option seed={int(seed) + SEED_OFFSET}")
        lines.append(f".include {netlist}")
        where = Path(folder) / half
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text("\n".join(lines) + "\n" + body[1])
        decks[half] = where
    return decks


def simulate(decks):
    """Both halves side by side, one ngspice job each; the CPU seconds of each."""
    jobs = {}
    for half, where in decks.items():
        log = open(where / "run.log", "w")
        jobs[half] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT), log)
    failed, seconds = [], {}
    for half, (job, log) in jobs.items():
        # wait4 and not wait, so that the job's own CPU time comes back with it.
        _, code, usage = os.wait4(job.pid, 0)
        job.returncode = os.waitstatus_to_exitcode(code)
        log.close()
        seconds[half] = usage.ru_utime + usage.ru_stime
        text = (decks[half] / "run.log").read_text(errors="replace")
        error = LOG_ERRORS.search(text)
        if job.returncode != 0 or error:
            failed.append(f"the {half} half's run {'printed ' + repr(error[0].strip()) if error else f'ended with status {job.returncode}'}")
    if failed:
        raise SndrError("; ".join(failed))
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.sndr")
    parser.add_argument("action", choices=("run", "post", "compare", "plot"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--design", default="designs/vco_adc.toml")
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="bench")
    parser.add_argument("--code", type=int, help="hold this trim code instead of searching")
    parser.add_argument("--record", type=int, default=RECORD, help="points of the record, 8192 for the full form")
    parser.add_argument("--reference", help="figures of the reference run, for compare")
    parser.add_argument("--picture", help="PNG that plot writes")
    args = parser.parse_args(argv)
    if args.action == "plot":
        try:
            plot(args.folder, args.picture)
        except SndrError as error:
            print(f"sndr: {error}", file=sys.stderr)
            return 1
        return 0
    if args.action == "compare":
        try:
            if not args.reference:
                raise SndrError("compare needs the reference run's figures")
            distances, past = compare(read_figures(Path(args.folder) / "figures"), read_figures(args.reference))
        except SndrError as error:
            print(f"sndr: {error}", file=sys.stderr)
            return 1
        for name, distance in distances.items():
            print(f"{name} = {distance:+.4g} (bound {BOUNDS[name]:g})")
        if past:
            print(f"sndr: past the bound: {', '.join(past)}", file=sys.stderr)
        return 1 if past else 0
    try:
        design = params.load(args.design)
        if args.action == "run":
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if not os.environ.get(name):
                    raise SndrError(f"{name} is not set, so there is no corner or circuit to run")
            decks = write_decks(design, args.folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                os.environ.get("SIGNOFF_SEED"), SETTINGS[args.setting], args.code, args.record)
            seconds = simulate(decks)
        searched = args.action == "run" and args.code is None
        found = analyse(args.folder, design.stages, args.record, design.control.trim if searched else None)
        if args.action == "run":
            found += [(f"cpu_{half}_min", value / 60) for half, value in seconds.items()]
    except (SndrError, params.ParameterError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
