import math

from lna.project import print_figures


def test_print_figures_prints_finite_figures_and_fails_on_others(capsys):
    assert print_figures("bench", {"gain_db": 14.25, "nf_db": 1.5}) == 0
    assert capsys.readouterr().out == "gain_db = 14.25\nnf_db = 1.5\n"
    assert print_figures("bench", {"gain_db": 14.25, "nf_db": math.nan}) == 1
    assert capsys.readouterr().out == ""
