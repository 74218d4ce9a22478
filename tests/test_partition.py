import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from terraphase import partition
from terraphase.partition import PartitionError

ATTO = 1e-18


def judged(case):
    return partition.check(CASES / case)


def cross(case):
    netlist = partition.read(CASES / case)
    return partition.couplings(netlist, partition.owners(netlist))


# BOUND

@pytest.mark.parametrize("case, coupling, first, second, code", [
    ("partition_past.spice", 0.0101, 6, 4.1, 1),
    ("partition_inside.spice", 0.0099, 5, 4.9, 0),
])
def test_sum_of_two_capacitors_either_side_of_the_bound(capsys, case, coupling, first, second, code):
    # The phase node's picofarads to clk, vss and its own half do not count.
    result = judged(case)
    assert result.coupling_ff == pytest.approx(coupling, rel=1e-9)
    assert result.net == "xp_xcore_p0"
    assert result.partners == [("xn_xcore_p0", pytest.approx(first * ATTO)), ("xn_xslice0_xpair_clkb", pytest.approx(second * ATTO))]
    assert partition.main([str(CASES / case)]) == code
    assert capsys.readouterr().out.splitlines()[0] == f"partition_coupling_ff = {coupling}"


def test_figures_printed_in_order(capsys):
    assert partition.main([str(CASES / "partition_inside.spice")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "partition_coupling_ff = 0.0099",
        "xp_xcore_p0 couples 0.005 fF to xn_xcore_p0, 0.0049 fF to xn_xslice0_xpair_clkb",
        "partition_nets_p = 4",
        "partition_nets_n = 4",
        "partition_floating_nets = 0",
    ]


@pytest.mark.parametrize("case", ["partition_order_first.spice", "partition_order_second.spice"])
def test_largest_sum_is_the_worst_in_either_order(case):
    # xp_xcore_p1 sums 4 + 3 aF; xp_xcore_p2 holds the largest single capacitor, 6 aF.
    result = judged(case)
    assert result.net == "xp_xcore_p1"
    assert result.coupling_ff == pytest.approx(0.007, rel=1e-9)
    assert result.partners == [("xn_xcore_p1", pytest.approx(4 * ATTO)), ("xn_xcore_p2", pytest.approx(3 * ATTO))]


def test_no_capacitor_between_the_halves_reads_zero(tmp_path):
    path = tmp_path / "vco_adc.spice"
    path.write_text(".subckt vco_adc vdd vss\nCw0 xp_xcore_p0 vss 1e-15\nCw1 xn_xcore_p0 xn_xcore_n0 1e-15\n.ends\n")
    result = partition.check(path)
    assert (result.coupling_ff, result.net) == (0.0, None)
    assert partition.describe(result) == "no capacitor joins the two halves"


# HALVES

def test_magic_net_through_rppd_resistors_belongs_to_half_p():
    # net_18_1_3 reaches xp_xcore_vctl through two resistors, the second
    # written across a continuation line; their bulk vss joins nothing.
    netlist = partition.read(CASES / "partition_rppd.spice")
    owner = partition.owners(netlist)
    assert (owner["net_17_2_8_44"], owner["net_18_1_3"], owner["net_5_6_1_07"]) == ("p", "p", "n")
    found = partition.couplings(netlist, owner)
    assert dict(found["net_18_1_3"]) == {"xn_xcore_vctl": pytest.approx(3 * ATTO), "net_5_6_1_07": pytest.approx(1 * ATTO)}
    result = judged("partition_rppd.spice")
    assert (result.net, result.coupling_ff) == ("xn_xcore_vctl", pytest.approx(0.005, rel=1e-9))


def test_net_joined_to_both_halves_fails():
    with pytest.raises(PartitionError, match=r"partition_both\.spice:4: net_9_4_2 reaches both halves, half P through X0 and half N through X1"):
        judged("partition_both.spice")


def test_net_that_reaches_only_vss_fails():
    with pytest.raises(PartitionError, match=r"partition_neither\.spice:5: net_3_8_1 reaches neither half"):
        judged("partition_neither.spice")


def test_named_nets_of_the_two_halves_joined_by_a_device_fail(tmp_path):
    path = tmp_path / "vco_adc.spice"
    path.write_text(".subckt vco_adc vdd vss\nX0 xp_xcore_vctl xn_xcore_vctl vss rppd l=1.5u w=0.5u b=0\n.ends vco_adc\n")
    with pytest.raises(PartitionError, match=r"vco_adc\.spice:2: xp_xcore_vctl reaches both halves, half P by its name and half N through X0"):
        partition.check(path)


@pytest.mark.parametrize("net, half", [
    ("xp_xslice7_xcounter_ua", "p"), ("vin_p", "p"), ("trim_p5", "p"), ("yp0", "p"),
    ("xn_xcore_vctl", "n"), ("vin_n", "n"), ("trim_n0", "n"), ("yn7", "n"),
    ("clk", "shared"), ("vss", "shared"), ("0", "shared"),
    ("xpair_reset", None), ("net_17_2_8_44", None), ("vin", None),
])
def test_half_by_name(net, half):
    assert partition.named(net) == half


# FLOATING METAL

def test_floating_metal_couples_the_halves_in_series():
    # One piece of 20 aF to each half and 60 aF to vss adds 20 * 20 / 100 = 4 aF
    # to the direct 7 aF; a chain of three 24 aF capacitors gives 8 aF. The
    # island of two pieces coupled only to each other adds nothing.
    found = cross("partition_floating.spice")
    assert dict(found["xp_xcore_p0"]) == {"xn_xcore_p0": pytest.approx(11 * ATTO)}
    assert dict(found["xp_xcore_p1"]) == {"xn_xcore_p1": pytest.approx(8 * ATTO)}
    result = judged("partition_floating.spice")
    # Both ends of the pair sum 11 aF, the first name in order is shown.
    assert (result.net, result.coupling_ff) == ("xn_xcore_p0", pytest.approx(0.011))
    assert result.nets == {"p": 2, "n": 2, "floating": 5}


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "vco_adc.spice"
    with pytest.raises(PartitionError, match="vco_adc.spice: cannot read"):
        partition.check(path)
    assert partition.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("partition: ")


def test_missing_subcircuit_fails(capsys):
    with pytest.raises(PartitionError, match=r"partition_no_subckt\.spice: no \.subckt vco_adc"):
        judged("partition_no_subckt.spice")
    assert partition.main([str(CASES / "partition_no_subckt.spice")]) == 2
    with pytest.raises(PartitionError, match=r"no \.subckt vco_half"):
        partition.check(CASES / "partition_inside.spice", cell="vco_half")


def test_capacitor_value_that_is_no_number_fails():
    with pytest.raises(PartitionError, match=r"partition_garbled\.spice:10: capacitor Cw1 value '4,9e-18' is no number"):
        judged("partition_garbled.spice")


@pytest.mark.parametrize("line, message", [
    ("V0 vdd vss 1.2", r":9: cannot read 'V0 vdd vss 1.2', it is neither"),
    ("Cw0 xn_xcore_p0 xp_xcore_p0", r":9: capacitor Cw0 has 2 fields"),
    ("Cw0 xn_xcore_p0 xp_xcore_p0 -5e-18", r":9: capacitor Cw0 value '-5e-18' is no capacitance"),
    ("X9 xp_xcore_p0 sg13_lv_nmos w=0.6u", r":9: device X9 names fewer than two nets"),
    ("X9 xp_xcore_p0 xp_xcore_n0 vss vss sg13_lv_nmos w=0.6u 2", r":9: device X9 has a word without '='"),
    ("Rw0 xp_xcore_p0 xp_xcore_p0__1 1k2", r":9: resistor Rw0 is not two nets and a value"),
    (".ends vco_half", r":9: \.ends that closes no open"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = (CASES / "partition_inside.spice").read_text().splitlines()
    lines[8] = line
    path = tmp_path / "vco_adc.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PartitionError, match=message):
        partition.check(path)


@pytest.mark.parametrize("text, message", [
    ("+ xp_xcore_p0 vss 1e-15\n.subckt vco_adc vdd vss\n.ends\n", r":1: continuation line with no line to continue"),
    ("Cw0 xp_xcore_p0 xn_xcore_p0 1e-18\n.subckt vco_adc vdd vss\n.ends\n", r":1: Cw0 lies outside any \.subckt"),
    (".subckt vco_adc vdd vss\nCw0 xp_xcore_p0 xn_xcore_p0 1e-18\n", r"\.subckt vco_adc has no \.ends"),
    (".subckt vco_adc vdd vss\nCw0 xp_xcore_p0 xn_xcore_p0 1e-18\n.ends\n.subckt vco_adc vdd vss\n.ends\n", r":4: a second \.subckt vco_adc"),
    (".subckt vco_adc vdd vss\nCw0 xp_xcore_p0 vss 1e-18\n.ends\n", r"no net of half N in vco_adc"),
])
def test_broken_structure_fails(tmp_path, text, message):
    path = tmp_path / "vco_adc.spice"
    path.write_text(text)
    with pytest.raises(PartitionError, match=message):
        partition.check(path)


# COMMAND

def test_command_line_fails_past_the_bound():
    run = subprocess.run(
        [sys.executable, "-m", "terraphase.partition", str(CASES / "partition_past.spice")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 1
    assert run.stdout.splitlines()[:2] == [
        "partition_coupling_ff = 0.0101",
        "xp_xcore_p0 couples 0.006 fF to xn_xcore_p0, 0.0041 fF to xn_xslice0_xpair_clkb",
    ]
    assert "past the bound of 0.01 fF" in run.stderr
