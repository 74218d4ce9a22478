import math
import os
import shutil
import stat
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, DESIGN, deck_parameters as parameters
from terraphase import params, sndr, spectrum

SUPPLY = 1.2
POWERS = {
    # p half: 1.2 V x 60 uA + 25 uW = 97 uW; n half: 1.2 V x 62 uA + 27 uW = 101.4 uW
    "p": {"code": 45, "supply": SUPPLY, "reached": sndr.record_end(), "idd": 60e-6, "pin": 25e-6},
    "n": {"code": 44, "supply": SUPPLY, "reached": sndr.record_end(), "idd": 62e-6, "pin": 27e-6},
}


@pytest.fixture
def design():
    return params.load(DESIGN)


def sine(amplitude, n=sndr.RECORD, signal_bin=sndr.SIGNAL_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(n) / n + phase)


def half_counts(level, stages, seed):
    """Counts of a half whose ring sits near level edges a period, dithered and clipped to 0 to N."""
    dither = np.random.default_rng(seed).random(len(level)) - 0.5
    return np.clip(np.round(level + dither), 0, stages).astype(int)


def write_record(folder, count, stages, supply=SUPPLY, reached=None, level_high=1.0):
    """A record.data whose bits hold each sample's count around its read instant."""
    instants = sndr.read_instants(len(count))
    times = [0.0]
    rows = [np.zeros(stages)]
    for instant, edges in zip(instants, count):
        bits = np.where(np.arange(stages) < edges, supply * level_high, 0.0)
        for offset in (-2e-9, 2e-9):
            times.append(instant + offset)
            rows.append(bits)
    times[-1] = instants[-1] + 1e-9 if reached is None else reached
    names = " ".join(f"v(y{k})" for k in range(stages))
    lines = [f"time {names} v(xdut.sample_clk) phase"]
    lines += [" ".join(f"{value:.12g}" for value in [time, *row, 0.0, 0.0]) for time, row in zip(times, rows)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / sndr.RECORD_DATA).write_text("\n".join(lines) + "\n")


def write_power(folder, power):
    folder.mkdir(parents=True, exist_ok=True)
    names = sndr.POWER_COLUMNS
    (folder / sndr.POWER_DATA).write_text(" ".join(names) + "\n" + " ".join(f"{power[name]:.10g}" for name in names) + "\n")


def write_run(folder, stages=8, amplitude=1.8, centre=4.3, record=sndr.RECORD, **changes):
    counts = {}
    for half, sign in sndr.HALVES.items():
        level = centre + sign * sine(amplitude / 2, record, sndr.SIGNAL_BIN * record // sndr.RECORD)
        count = half_counts(level, stages, seed=len(half) + sign + 5)
        counts[half] = count
        write_record(folder / half, count, stages, **changes.get(half, {}))
        write_power(folder / half, POWERS[half])
    return counts


def printed(folder, capsys, design_path=DESIGN):
    status = sndr.main(["post", str(folder), "--design", str(design_path)])
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return status, found, out.err


# HAND CALCULATIONS

def test_dithered_quantized_sine_against_its_hand_sndr():
    # A sine of 3 counts rounded after a uniform dither of one count: the error
    # has a variance of 1/12 + 1/12 = 1/6, spread evenly over the 32768 bins
    # of a 65536-point record. The band holds 655 bins, less the signal's 3
    # and the 6 of harmonics 2 and 3, so 646 bins of noise:
    # SNDR = 10 log10((9 / 2) / (646 / 32768 / 6)) = 31.37 dB.
    n = 65536
    code = np.round(sine(3.0, n, 192) + np.random.default_rng(3).random(n) - 0.5)
    analysis = spectrum.analyse(code, 192)
    assert analysis.sndr_db == pytest.approx(10 * math.log10(4.5 / (646 / 32768 / 6)), abs=0.5)


def test_dithered_halves_through_the_post_script_against_the_hand_sndr(tmp_path, capsys):
    # Each half's count is its level rounded after a uniform dither of one
    # count, an error of variance 1/6, so the pair's error has 1/3. On 65536
    # points the band holds 646 bins of noise (above), and the pair's sine of
    # 1.8 counts gives SNDR = 10 log10(1.62 / (646 / 32768 / 3)) = 23.92 dB.
    record = 64 * sndr.RECORD
    write_run(tmp_path, record=record)
    found = dict(sndr.analyse(tmp_path, 8, record))
    assert found["sndr_db"] == pytest.approx(10 * math.log10(1.62 / (646 / 32768 / 3)), abs=0.5)
    assert found["signal_db"] == pytest.approx(10 * math.log10(1.62), abs=0.05)


def test_a_record_of_no_whole_length_is_refused():
    with pytest.raises(sndr.SndrError, match="no whole number"):
        sndr.figures(sine(1.8, 1000), POWERS.values(), 8, [27e6, 27e6], [45, 44])


def test_signal_power_of_a_sine_is_its_mean_square():
    # 1.8 counts: 1.8^2 / 2 = 1.62, so 2.095 dB
    code = sine(1.8) + 1e-3 * np.random.default_rng(1).standard_normal(sndr.RECORD)
    found = dict(sndr.figures(code, POWERS.values(), 8, [27e6, 27e6], [45, 44]))
    assert found["signal_db"] == pytest.approx(10 * math.log10(1.62), abs=0.01)


def test_fom_against_a_hand_calculation():
    # The pair draws 97 + 101.4 = 198.4 uW, so FOM = SNDR + 10 log10(1 MHz / 198.4 uW)
    # = SNDR + 97.026 dB. One half's power alone would read 3 dB higher.
    code = sine(1.8) + 0.05 * np.random.default_rng(2).standard_normal(sndr.RECORD)
    found = dict(sndr.figures(code, POWERS.values(), 8, [27e6, 27e6], [45, 44]))
    assert found["power_uw"] == pytest.approx(198.4)
    assert found["fom_db"] - found["sndr_db"] == pytest.approx(97.026, abs=0.005)


def test_ring_frequency_from_counts():
    # 4 edges a clock period of a ring with 16 edges a period: 4/16 x 100 MHz = 25 MHz
    assert sndr.frequency(np.full(sndr.RECORD, 4), 8) == pytest.approx(25e6)


@pytest.mark.parametrize("cubic, sign", [(0.02, 1.0), (-0.02, -1.0)])
def test_third_harmonic_carries_the_sign_of_the_bend(cubic, sign):
    x = sine(1.0)
    code = 2 * (x + cubic * x ** 3) + 1e-4 * np.random.default_rng(4).standard_normal(sndr.RECORD)
    found = dict(sndr.figures(code, POWERS.values(), 8, [27e6, 27e6], [45, 44]))
    assert found["hd3_sign"] == sign
    # x^3 = (3 sin - sin 3)/4, so the third harmonic is cubic / 4 of a fundamental
    # of 1 + 3 cubic / 4: -46.15 dBc at 0.02 and -45.89 dBc at -0.02.
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(abs(cubic) / 4 / (1 + 0.75 * cubic)), abs=0.05)


@pytest.mark.parametrize("square, sign", [(0.02, 1.0), (-0.02, -1.0)])
def test_second_harmonic_carries_the_sign_of_the_bend(square, sign):
    x = sine(1.0)
    code = x + square * x ** 2 + 1e-4 * np.random.default_rng(5).standard_normal(sndr.RECORD)
    found = dict(sndr.figures(code, POWERS.values(), 8, [27e6, 27e6], [45, 44]))
    assert found["hd2_sign"] == sign


# THE RUN FOLDER

def test_pair_code_is_p_less_n(tmp_path, capsys):
    counts = write_run(tmp_path)
    status, found, err = printed(tmp_path, capsys)
    assert status == 0, err
    table = np.loadtxt(tmp_path / "code.data", skiprows=1)
    assert np.array_equal(table[:, 0], counts["p"])
    assert np.array_equal(table[:, 1], counts["n"])
    assert np.array_equal(table[:, 2], counts["p"] - counts["n"])
    expected = dict(sndr.figures(counts["p"] - counts["n"], POWERS.values(), 8,
                                 [sndr.frequency(counts[h], 8) for h in "pn"], [45, 44]))
    assert found["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-4)
    assert found["trim_p"] == 45 and found["trim_n"] == 44
    assert (tmp_path / "spectrum.data").exists()


def test_swapped_halves_invert_the_signal(tmp_path, capsys):
    counts = write_run(tmp_path)
    for name in (sndr.RECORD_DATA, sndr.POWER_DATA):
        shutil.move(tmp_path / "p" / name, tmp_path / name)
        shutil.move(tmp_path / "n" / name, tmp_path / "p" / name)
        shutil.move(tmp_path / name, tmp_path / "n" / name)
    assert printed(tmp_path, capsys)[0] == 0
    table = np.loadtxt(tmp_path / "code.data", skiprows=1)
    assert np.array_equal(table[:, 2], counts["n"] - counts["p"])


@pytest.mark.parametrize("level, unsettled", [(0.91, 0), (0.89, 1)])
def test_a_high_bit_just_inside_and_outside_the_rail_band(level, unsettled):
    time = np.array([0.0, sndr.record_end()])
    bits = np.zeros((8, 2))
    bits[3] = level * SUPPLY
    count, reads = sndr.counts(time, bits, np.zeros(2), SUPPLY, record=1)
    assert reads == unsettled
    assert np.all(count == 1)


@pytest.mark.parametrize("level, unsettled", [(0.09, 0), (0.11, 1)])
def test_a_low_bit_just_inside_and_outside_the_rail_band(level, unsettled):
    time = np.array([0.0, sndr.record_end()])
    bits = np.full((8, 2), level * SUPPLY)
    count, reads = sndr.counts(time, bits, np.zeros(2), SUPPLY, record=1)
    assert reads == 8 * unsettled
    assert np.all(count == 0)


@pytest.mark.parametrize("count, passes", [(sndr.MOST_UNSETTLED, True), (sndr.MOST_UNSETTLED + 1, False)])
def test_unsettled_reads_up_to_the_bound_count_by_the_middle(tmp_path, capsys, count, passes):
    counts = write_run(tmp_path)
    path = tmp_path / "p" / sndr.RECORD_DATA
    lines = path.read_text().splitlines()
    instants = sndr.read_instants()
    # Each chosen sample gets a bit at 0.4 (counts 0) or 0.6 (counts 1) of the supply.
    chosen = range(10, 10 + count)
    for sample in chosen:
        for row in (2 + 2 * sample, 3 + 2 * sample):
            fields = lines[row].split()
            fields[8] = f"{(0.6 if sample % 2 else 0.4) * SUPPLY:.6g}"
            lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, found, err = printed(tmp_path, capsys)
    assert (status == 0) == passes, err
    if passes:
        assert found["unsettled_p"] == count and found["unsettled_n"] == 0
        table = np.loadtxt(tmp_path / "code.data", skiprows=1)
        expected = counts["p"].copy()
        for sample in chosen:
            expected[sample] += (1 if sample % 2 else 0) - (1 if counts["p"][sample] == 8 else 0)
        assert np.array_equal(table[:, 0], expected)
    else:
        assert "between the rails" in err


@pytest.mark.parametrize("short, passes", [(0.0, True), (0.2e-9, False)])
def test_a_run_that_ends_just_short_of_the_last_read_fails(tmp_path, capsys, short, passes):
    write_run(tmp_path, n={"reached": sndr.read_instants()[-1] - short})
    status, found, err = printed(tmp_path, capsys)
    assert (status == 0) == passes, err


@pytest.mark.parametrize("half", ["p", "n"])
@pytest.mark.parametrize("name", [sndr.RECORD_DATA, sndr.POWER_DATA])
def test_a_missing_file_of_either_half_fails(tmp_path, capsys, half, name):
    write_run(tmp_path)
    (tmp_path / half / name).unlink()
    status, found, err = printed(tmp_path, capsys)
    assert status == 1 and found == {}
    assert "cannot read" in err


@pytest.mark.parametrize("case", ["sndr_empty.data", "sndr_garbled_record.data", "sndr_short_row.data",
                                  "sndr_missing_bit.data", "sndr_time_falls.data"])
def test_an_empty_or_garbled_record_fails(tmp_path, capsys, case):
    write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "n" / sndr.RECORD_DATA)
    status, found, err = printed(tmp_path, capsys)
    assert status == 1 and found == {}, err


def write_searches(folder, case, held):
    """Instance a of a tuning search case as each half's search, held at held."""
    table = np.loadtxt(CASES / case, skiprows=1)
    for half in sndr.HALVES:
        rows = [f"{int(run)} {int(code)} {f:.6e}" for run, code, f in table[:, :3]]
        (folder / half / "search.data").write_text("run code f\n" + "\n".join(rows) + "\n")
        write_power(folder / half, {**POWERS[half], "code": held})


def test_each_half_s_search_is_judged_as_the_tuning_bench_s(tmp_path):
    trim = SimpleNamespace(weights=(1, 2, 4, 8, 16), bits=5, codes=32, target_mhz=27.0, window_pct=3.0)
    write_run(tmp_path)
    write_searches(tmp_path, "search_spread_inside.data", 20)
    found = dict(sndr.analyse(tmp_path, 8, trim=trim))
    assert found["trim_spread_p_pct"] == pytest.approx(100 * 13.2e3 / 27e6, rel=1e-3)
    write_searches(tmp_path, "search_spread_past.data", 20)
    with pytest.raises(sndr.SndrError, match="instance p: code 20 reads 27.0300 to 27.0436 MHz"):
        sndr.analyse(tmp_path, 8, trim=trim)
    write_searches(tmp_path, "search_nearest.data", 21)
    with pytest.raises(sndr.SndrError, match="instance p: the held code 21 .* is nearer"):
        sndr.analyse(tmp_path, 8, trim=trim)
    (tmp_path / "p" / "search.data").unlink()
    with pytest.raises(sndr.SndrError, match="search.data: cannot read"):
        sndr.analyse(tmp_path, 8, trim=trim)


def test_a_record_without_the_slices_clock_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "p" / sndr.RECORD_DATA
    path.write_text(path.read_text().replace("v(xdut.sample_clk)", "v(xdut.clk)", 1))
    status, found, err = printed(tmp_path, capsys)
    assert status == 1 and "no column v(xdut.sample_clk)" in err, err


@pytest.mark.parametrize("case", ["sndr_power_garbled.data", "sndr_power_two_rows.data", "sndr_power_nan.data"])
def test_a_garbled_power_file_fails(tmp_path, capsys, case):
    write_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "p" / sndr.POWER_DATA)
    status, found, err = printed(tmp_path, capsys)
    assert status == 1 and found == {}, err


def test_no_power_drawn_gives_no_figure_of_merit(tmp_path, capsys):
    write_run(tmp_path)
    for half in "pn":
        write_power(tmp_path / half, dict(POWERS[half], idd=0.0, pin=0.0))
    status, found, err = printed(tmp_path, capsys)
    assert status == 1 and "figure of merit" in err


# DECK

@pytest.mark.parametrize("name, stages", [("vco_adc.toml", 8), ("vco_adc_n12.toml", 12)])
def test_deck_lines_follow_the_parameter_set(name, stages):
    design = params.load(DESIGN.parent / name)
    text = sndr.deck(design, 1)
    values = parameters(text)
    assert float(values["common_mode"]) == design.input.common_mode
    assert float(values["amplitude"]) == design.input.sine_amplitude
    assert float(values["target"]) == design.control.trim.target_mhz * 1e6
    dut = [line for line in text.splitlines() if line.startswith("Xdut ")]
    assert len(dut) == 1
    ports = dut[0].split()[1:-1]
    assert ports == ["vin", "clk"] + [f"trim{b}" for b in range(6)] + [f"y{k}" for k in range(stages)] + ["vdd", "0"]
    assert sum(line.startswith("Cy") for line in text.splitlines()) == stages
    assert "foreach weight 32 16 8 4 2 1 0" in text


def test_decks_read_the_corner_and_draw_the_second_half_apart(tmp_path, design):
    decks = sndr.write_decks(design, tmp_path, "/corner/header.spice", "/corner/cells.spice", "3")
    p = (decks["p"] / "run.sp").read_text().splitlines()
    n = (decks["n"] / "run.sp").read_text().splitlines()
    assert p[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert n[1:4] == [".include /corner/header.spice", f".option seed={3 + sndr.SEED_OFFSET}", ".include /corner/cells.spice"]
    assert "sign=1" in " ".join(p) and "sign=-1" in " ".join(n)


def test_decks_at_a_nominal_corner_take_no_seed(tmp_path, design):
    decks = sndr.write_decks(design, tmp_path, "h.spice", "c.spice", "")
    assert not any(".option seed" in (decks[half] / "run.sp").read_text() for half in "pn")


# RUNNING

def fake_ngspice(folder, text, status=0):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("text, status", [
    ('doAnalyses: TRAN:  Timestep too small; time = 3.04646e-07, timestep = 6.25e-22: trouble with node "x"', 0),
    ("run simulation(s) aborted", 0),
    ("Error: no such vector v(y9)", 0),
    ("No. of Data Rows : 2539", 1),
])
def test_a_failed_simulation_fails_the_run(tmp_path, monkeypatch, design, text, status):
    bin_folder = fake_ngspice(tmp_path / "bin", text, status)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    decks = sndr.write_decks(design, tmp_path / "run", "h.spice", "c.spice", "")
    with pytest.raises(sndr.SndrError):
        sndr.simulate(decks)


def test_a_clean_simulation_passes_with_each_half_s_cpu_time(tmp_path, monkeypatch, design):
    bin_folder = fake_ngspice(tmp_path / "bin", "No. of Data Rows : 2539")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    seconds = sndr.simulate(sndr.write_decks(design, tmp_path / "run", "h.spice", "c.spice", ""))
    assert sorted(seconds) == ["n", "p"]
    assert all(0 <= value < 10 for value in seconds.values())


def test_run_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sndr.main(["run", str(tmp_path), "--design", str(DESIGN)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# SETTINGS CHECK

REFERENCE = {"signal_db": 2.10, "noise_db": -20.0, "shaping_db": 21.0}


@pytest.mark.parametrize("name, bound", sorted(sndr.BOUNDS.items()))
@pytest.mark.parametrize("sense", [1, -1])
def test_each_figure_just_inside_and_past_its_bound(name, bound, sense):
    for step, passes in ((0.99 * bound, True), (1.01 * bound, False)):
        run = dict(REFERENCE, **{name: REFERENCE[name] + sense * step})
        distances, past = sndr.compare(run, REFERENCE)
        assert distances[name] == pytest.approx(sense * step)
        assert (past == []) == passes


def test_every_figure_past_is_named():
    run = {name: value + 2 for name, value in REFERENCE.items()}
    assert sndr.compare(run, REFERENCE)[1] == ["signal_db", "noise_db", "shaping_db"]


@pytest.mark.parametrize("where", ["run", "reference"])
def test_a_missing_figure_fails_the_comparison(where):
    tables = {"run": dict(REFERENCE), "reference": dict(REFERENCE)}
    del tables[where]["noise_db"]
    with pytest.raises(sndr.SndrError, match=f"the {where} has no figure noise_db"):
        sndr.compare(tables["run"], tables["reference"])


def test_compare_reads_figure_files(tmp_path, capsys):
    (tmp_path / "figures").write_text("signal_db = 2.2\nnoise_db = -20.3\nshaping_db = 20.5\nsndr_db = 50\n")
    reference = tmp_path / "reference"
    reference.write_text("signal_db = 2.1\nnoise_db = -20\nshaping_db = 21\n")
    assert sndr.main(["compare", str(tmp_path), "--reference", str(reference)]) == 0
    reference.write_text("signal_db = 2.1\nnoise_db = -20\nshaping_db 21\n")
    assert sndr.main(["compare", str(tmp_path), "--reference", str(reference)]) == 1
    assert "not a figure line" in capsys.readouterr().err
    assert sndr.main(["compare", str(tmp_path), "--reference", str(tmp_path / "none")]) == 1


# TIMING AND SEARCH

def test_reads_fall_1_ns_before_each_next_clock_edge():
    instants = sndr.read_instants()
    assert len(instants) == 1024
    assert instants[0] == pytest.approx(sndr.START + sndr.FIRST_EDGE + sndr.PERIOD - 1e-9)
    assert np.allclose(np.diff(instants), sndr.PERIOD)
    assert sndr.record_end() == pytest.approx(sndr.START + sndr.FIRST_EDGE + 1024 * sndr.PERIOD)


def test_a_bit_that_settles_after_mid_period_reads_settled():
    # The bit sits at half the supply 5 ns after its edge, where the bench
    # used to read, and reaches the rail at 8 ns.
    edge = sndr.START + sndr.FIRST_EDGE
    time = np.array([0.0, edge, edge + 5e-9, edge + 8e-9, sndr.record_end(1)])
    bits = np.zeros((8, 5))
    bits[2] = [0.0, 0.0, 0.5 * SUPPLY, SUPPLY, SUPPLY]
    assert np.interp(edge + sndr.PERIOD / 2, time, bits[2]) == pytest.approx(0.5 * SUPPLY)
    count, reads = sndr.counts(time, bits, np.zeros(5), SUPPLY, record=1)
    assert reads == 0 and count.tolist() == [1]


@pytest.mark.parametrize("level, passes", [(0.49, True), (0.51, False)])
def test_a_read_that_finds_the_slices_clock_high_fails(level, passes):
    time = np.array([0.0, sndr.record_end(1)])
    bits = np.zeros((8, 2))
    clock = np.full(2, level * SUPPLY)
    if passes:
        sndr.counts(time, bits, clock, SUPPLY, record=1)
    else:
        with pytest.raises(sndr.SndrError, match="finds the slices' clock high"):
            sndr.counts(time, bits, clock, SUPPLY, record=1)


def test_search_runs_as_the_tuning_bench_s(design):
    tuning = parameters((DESIGN.parent.parent / "benches" / "tuning.sp").read_text())
    own = parameters(sndr.deck(design, 1))
    for name in ("lead", "slowest", "hunt"):
        assert own[name] == tuning[name]


def test_named_settings_reach_the_deck(design):
    bench = sndr.deck(design, 1, sndr.SETTINGS["bench"])
    assert ".option reltol=0.001" in bench and ".option abstol=1e-10" in bench and ".option itl4=100" in bench
    assert parameters(bench)["tmax"] == "5e-10"
    reference = sndr.deck(design, 1, sndr.SETTINGS["reference"])
    assert ".option reltol=0.0001" in reference and "abstol" not in reference and "itl4" not in reference
    assert parameters(reference)["tmax"] == "1e-10"
    assert "pulse(" in bench and "pulse(" in reference


def test_the_full_form_writes_a_longer_record(tmp_path, design):
    decks = sndr.write_decks(design, tmp_path, "h.spice", "c.spice", "", record=8192)
    values = parameters((decks["p"] / "run.sp").read_text())
    assert values["record"] == "8192"
    assert float(values["stop"]) == pytest.approx(sndr.record_end(8192))


# THE BENCH SETTING AGAINST THE REFERENCE

@pytest.mark.xfail(strict=True, reason="listed miss: shaping_db of the bench setting's record lies 3.35 dB under the reference's, "
                                       "past the 1 dB bound (sndr note, section Simulator settings)")
def test_bench_setting_against_the_reference_record():
    distances, past = sndr.compare(sndr.read_figures(CASES / "sndr_bench_tt.figures"),
                                   sndr.read_figures(CASES / "sndr_reference_tt.figures"))
    assert past == []



def test_figure_files_skip_their_comment_lines():
    found = sndr.read_figures(CASES / "sndr_reference_tt.figures")
    assert found["signal_db"] == pytest.approx(2.13922)
    assert len(found) == 17
