import pytest

from terraphase import study

AMPLITUDES = [0.04, 0.08]
CORNERS = ["tt", "ss_cold"]


def table(values):
    # values[(stages, amplitude)] = (tt, ss_cold)
    result = {}
    for (stages, amplitude), (typical, cold) in values.items():
        result[stages, amplitude, "tt"] = typical
        result[stages, amplitude, "ss_cold"] = cold
    return result


@pytest.mark.parametrize("first, second", [((50.0, 40.0), (52.0, 45.0)), ((52.0, 45.0), (50.0, 40.0))])
def test_amplitude_of_peak_tt_and_its_worst_corner(first, second):
    values = table({(8, 0.04): first, (8, 0.08): second})
    rows, chosen = study.choose(values, AMPLITUDES, phases=[8], corners=CORNERS)
    stages, amplitude, typical, worst, lowest = rows[0]
    peak = max((first, 0.04), (second, 0.08))
    assert amplitude == peak[1] and typical == 52.0
    assert worst == "ss_cold" and lowest == 45.0
    assert chosen is None


@pytest.mark.parametrize("low, high", [(54.9, 55.1), (55.1, 54.9)])
def test_smallest_number_of_phases_just_past_the_target(low, high):
    values = table({(8, 0.04): (low, low), (8, 0.08): (low, low), (12, 0.04): (high, high), (12, 0.08): (high, high)})
    rows, chosen = study.choose(values, AMPLITUDES, phases=[8, 12], corners=CORNERS)
    expected = 8 if low >= 55 else 12 if high >= 55 else None
    assert (chosen[0] if chosen else None) == expected


def test_missing_curves_fail(tmp_path, capsys):
    assert study.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
