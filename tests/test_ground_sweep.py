from pathlib import Path

import pytest

from omega_lna import ground_sweep

SUPPLY = (Path(__file__).parent / "cases" / "ground_sweep" / "supply.inc").read_text()
NOMINAL = ("sparam fast_cold code=0.0: s11_max_db=-10.139, s21_db=6.6075, s22_max_db=-2.0305, "
           "k_min=6.6931, delta_max=0.64957, mu_min=1.2270\n"
           "sparam fast_cold code=15.0: s11_max_db=-10.293, s21_db=15.929, s22_max_db=-1.6598, "
           "k_min=2.4810, delta_max=0.67572, mu_min=1.1250\n")
SWEPT = ("sparam fast_cold code=0.0 lvssb=0.4n: s11_max_db=-10.139, s21_db=6.6075, s22_max_db=-2.0305, "
         "k_min=7.8036, delta_max=0.64957, mu_min=1.242\n"
         "sparam fast_cold code=15.0 lvssb=0.4n: s11_max_db=-10.293, s21_db=15.929, s22_max_db=-1.6598, "
         "k_min=0.98672, delta_max=0.67572, mu_min=1.1515\n"
         "row stability, missed: 0.98672 (at least 1) at fast_cold code=15.0 lvssb=0.4n\n")


def test_fixture_values_are_read_from_the_param_lines():
    values = ground_sweep.fixture_values(SUPPLY)
    assert values == pytest.approx({"lvss": 0.3e-9, "lvssi": 0.3e-9, "lvssb": 0.5e-9,
                                    "lvdd": 1e-9, "lvddb": 1e-9})


def test_each_wire_is_swept_alone_either_side():
    points = ground_sweep.sweep_points(ground_sweep.fixture_values(SUPPLY))
    assert points == [(None, None), ("lvss", "0.24n"), ("lvss", "0.36n"), ("lvssi", "0.24n"),
                      ("lvssi", "0.36n"), ("lvssb", "0.4n"), ("lvssb", "0.6n"), ("lvdd", "0.8n"),
                      ("lvdd", "1.2n"), ("lvddb", "0.8n"), ("lvddb", "1.2n")]


def test_a_missing_wire_parameter_fails():
    text = SUPPLY.replace(" lvssi=0.3n", "")
    with pytest.raises(ground_sweep.SweepError, match="no .param line sets lvssi"):
        ground_sweep.fixture_values(text)


def test_a_wire_parameter_set_twice_fails():
    with pytest.raises(ground_sweep.SweepError, match="lvdd is set 2 times"):
        ground_sweep.fixture_values(SUPPLY + ".param lvdd=2n\n")


def test_an_expression_fails():
    with pytest.raises(ground_sweep.SweepError, match="not a plain number"):
        ground_sweep.fixture_values(SUPPLY.replace("lvddb=1n", "lvddb={2*lvdd}"))


def test_printed_lines_are_parsed():
    rows = ground_sweep.parse_results(NOMINAL, "fast_cold", "")
    assert rows == {0: {"k_min": 6.6931, "mu_min": 1.227, "s11_max_db": -10.139},
                    15: {"k_min": 2.481, "mu_min": 1.125, "s11_max_db": -10.293}}
    rows = ground_sweep.parse_results(SWEPT, "fast_cold", "lvssb=0.4n")
    assert rows[15] == {"k_min": 0.98672, "mu_min": 1.1515, "s11_max_db": -10.293}


def test_lines_of_another_point_are_not_taken():
    with pytest.raises(ground_sweep.SweepError, match="no result line for code 0, 15"):
        ground_sweep.parse_results(SWEPT, "fast_cold", "lvssb=0.6n")
    with pytest.raises(ground_sweep.SweepError, match="no result line"):
        ground_sweep.parse_results(NOMINAL, "slow_cold", "")


def test_a_missing_code_fails():
    with pytest.raises(ground_sweep.SweepError, match="no result line for code 15"):
        ground_sweep.parse_results(NOMINAL.splitlines()[0], "fast_cold", "")


@pytest.mark.parametrize("broken", ["k_min=nan", "k_min=--", "delta_max=0.64957"])
def test_an_unreadable_figure_fails(broken):
    text = NOMINAL.replace("k_min=6.6931", broken)
    with pytest.raises(ground_sweep.SweepError, match="k_min"):
        ground_sweep.parse_results(text, "fast_cold", "")
