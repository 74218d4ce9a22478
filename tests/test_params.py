import pytest

from conftest import CASES, DESIGN, merged
from terraphase import netlist, params, ring


# CLOSURE RULE

def test_eight_stages_close_crossed():
    design = params.load(DESIGN)
    assert design.stages == 8
    assert ring.Nets(design).inputs(0) == ("n7", "p7")


def test_seven_stages_close_straight():
    design = params.build(merged("ring7_straight.toml"))
    assert ring.Nets(design).inputs(0) == ("p6", "n6")
    assert "Xstage0 p6 n6 p0 n0 vctl vss vco_stage" in netlist.text(design, "vco_ring")


@pytest.mark.parametrize("case", ["ring7_crossed.toml", "ring8_straight.toml"])
def test_closure_that_latches_is_refused(case):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == "ring.closure"
    assert "latches" in str(error.value)


def test_start_up_lead_is_two_stages_up_the_chain_of_input_a():
    eight = params.load(DESIGN)
    seven = params.build(merged("ring7_straight.toml"))
    assert ring.Nets(eight).lead() == "n5"
    assert ring.Nets(seven).lead() == "p4"


# BAD INPUT

@pytest.mark.parametrize(
    "case, name",
    [
        ("ring2.toml", "ring.stages"),
        ("narrow_aux_nmos.toml", "stage.aux.nmos.w"),
        ("short_main_pmos.toml", "stage.main.pmos.l"),
        ("off_grid_startup.toml", "startup.nmos.w"),
        ("nokit.toml", "design.kit"),
        ("stages_text.toml", "ring.stages"),
        ("narrow_sampler_input.toml", "readout.input.w"),
        ("hold_lengths_differ.toml", "readout.hold.pmos.l"),
    ],
)
def test_bad_parameter_is_named(case, name):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == name
    assert str(error.value).startswith(name)


def test_device_at_the_kit_minimum_is_taken(design_table):
    design_table["stage"]["aux"]["nmos"]["w"] = 0.15
    design_table["stage"]["aux"]["pmos"]["l"] = 0.13
    design_table["stage"]["aux"]["nmos"]["l"] = 0.13
    design = params.build(design_table)
    assert design.aux.nmos.w == 0.15


def test_missing_parameter_is_named():
    with pytest.raises(params.ParameterError) as error:
        params.load(CASES / "missing_ring.toml")
    assert error.value.name == "ring.stages"


def test_garbled_file_is_refused():
    with pytest.raises(params.ParameterError, match="not a valid parameter file"):
        params.load(CASES / "garbled.toml")


def test_missing_file_is_refused():
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.load(CASES / "absent.toml")


def test_command_stops_with_the_parameter_name(capsys):
    from terraphase.__main__ import main

    assert main([str(CASES / "garbled.toml")]) == 2
    assert "not a valid parameter file" in capsys.readouterr().err


def test_kit_missing_under_pdk_root_is_named(monkeypatch, tmp_path):
    from terraphase import kit

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="ihp-sg13g2 is not installed"):
        kit.root()


def test_unset_pdk_root_is_named(monkeypatch):
    from terraphase import kit

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit.root()
