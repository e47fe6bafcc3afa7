import pytest

from righolt import seq_bench

BENCH = "FAIL at 1055.00 ns: after rise\nfailed 3 of 1200 checks\nfailures = 3\n"
RESET = "2 unknown outputs and 1 wrong levels in 149 checks\nunknown_outputs = 2\nfailures = 1\n"


def test_figures_known_answer():
    assert seq_bench.read_figures(BENCH, ["failures"], "bench") == {"failures": 3}
    assert seq_bench.read_figures(RESET, ["failures", "unknown_outputs"], "reset") == {
        "failures": 1, "unknown_outputs": 2,
    }


def test_totals_add_every_run():
    runs = {
        "bench_rtl": {"failures": 3},
        "bench_cells": {"failures": 0},
        "reset_rtl": {"failures": 1, "unknown_outputs": 2},
        "reset_cells": {"failures": 0, "unknown_outputs": 5},
    }
    assert seq_bench.totals(runs) == {"failures": 4, "unknown_outputs": 7}


@pytest.mark.parametrize("text", [
    "failed 0 of 1200 checks\n",
    "failed 0 of 1200 checks\nfailures = x\n",
    "failed 0 of 1200 checks\nfailures = -1\n",
    "failed 0 of 1200 checks\nfailures = 0\nfailures = 0\n",
    "failures = 0\n",
    "failed 0 of 0 checks\nfailures = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(seq_bench.Failure):
        seq_bench.read_figures(text, ["failures"], "bench")


def test_reset_needs_both_figures():
    with pytest.raises(seq_bench.Failure):
        seq_bench.read_figures(RESET.replace("unknown_outputs = 2\n", ""),
                               ["failures", "unknown_outputs"], "reset")


def test_no_run_fails():
    with pytest.raises(seq_bench.Failure):
        seq_bench.totals({})
