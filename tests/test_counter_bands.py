# ----------------------------------------------------------------------------
# test_counter_bands.py  -  band tables and results of the counter testbench
# ----------------------------------------------------------------------------
import pytest

from benches.counter.bands import (BandTableError, div16_period_fs, expected_count,
                                   read_bands, with_gap, with_swap)
from benches.counter.results import ResultsError, read_results

FREQUENCIES = [2.7 - 0.04 * code for code in range(16)]


def write_table(folder, rows, header="code,f_ghz"):
    path = folder / "bands_tt.csv"
    lines = ["# from the model", "# vtune 0.7 V", header] + rows
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    return [f"{code},{f:.4f}" for code, f in enumerate(FREQUENCIES)]


# ----------------------------------------------------------------------------
# Band tables
# ----------------------------------------------------------------------------
def test_table_reads_every_code(tmp_path):
    frequencies = read_bands(write_table(tmp_path, good_rows()))
    assert frequencies == pytest.approx(FREQUENCIES)


@pytest.mark.parametrize("rows, header", [
    (good_rows()[:15], "code,f_ghz"),
    (good_rows(), "code,f_mhz"),
    (good_rows()[:3] + ["3;2.58"] + good_rows()[4:], "code,f_ghz"),
    (good_rows()[:3] + ["3,two"] + good_rows()[4:], "code,f_ghz"),
    (good_rows()[:3] + [good_rows()[4], good_rows()[3]] + good_rows()[5:], "code,f_ghz"),
    (good_rows() + ["16,2.05"], "code,f_ghz"),
    (good_rows()[:5] + ["5,2500"] + good_rows()[6:], "code,f_ghz"),
])
def test_table_that_is_garbled_fails(tmp_path, rows, header):
    with pytest.raises(BandTableError):
        read_bands(write_table(tmp_path, rows, header))


def test_missing_table_fails(tmp_path):
    with pytest.raises(BandTableError):
        read_bands(tmp_path / "bands_nowhere.csv")


# ----------------------------------------------------------------------------
# Counts and div16
# ----------------------------------------------------------------------------
def test_count_at_2g4_over_4096_cycles():
    assert expected_count(2.4, 4096) == pytest.approx(12288)
    assert expected_count(2.4, 256) == pytest.approx(768)


def test_div16_period_is_even_and_close():
    period = div16_period_fs(2.4)
    assert period % 2 == 0
    assert period == pytest.approx(16 / 2.4 * 1e6, abs=1)
    assert div16_period_fs(2.2) > div16_period_fs(2.7)


# ----------------------------------------------------------------------------
# Faulty banks
# ----------------------------------------------------------------------------
def test_gap_doubles_one_step_only():
    gapped = with_gap(FREQUENCIES, 14)
    steps = [a - b for a, b in zip(gapped, gapped[1:])]
    assert steps[13] == pytest.approx(0.08)
    assert steps[:13] + steps[14:] == pytest.approx([0.04] * 14)
    assert gapped[:14] == FREQUENCIES[:14]


def test_gap_at_code_1_moves_every_later_band():
    gapped = with_gap(FREQUENCIES, 1)
    assert gapped[0] == FREQUENCIES[0]
    assert gapped[1:] == pytest.approx([f - 0.04 for f in FREQUENCIES[1:]])


def test_swap_exchanges_two_codes():
    swapped = with_swap(FREQUENCIES, 7)
    assert swapped[7] == FREQUENCIES[8] and swapped[8] == FREQUENCIES[7]
    assert swapped[:7] + swapped[9:] == FREQUENCIES[:7] + FREQUENCIES[9:]


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------
def write_results(folder, cases):
    path = folder / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')
    return path


def test_results_name_each_failure(tmp_path):
    path = write_results(tmp_path, '<testcase name="good_bank" />'
                                   '<testcase name="gap"><failure message="x" /></testcase>'
                                   '<testcase name="reset"><error /></testcase>'
                                   '<testcase name="dead_vco"><skipped /></testcase>'
                                   '<testcase name="reversed_pair" />')
    assert read_results(path) == {"good_bank": True, "gap": False, "reset": False,
                                  "dead_vco": False, "reversed_pair": True}


@pytest.mark.parametrize("cases", [
    "",
    '<testcase name="gap" /><testcase name="gap" />',
    '<testcase />',
    '<testcase name="gap">',
])
def test_results_that_are_garbled_fail(tmp_path, cases):
    with pytest.raises(ResultsError):
        read_results(write_results(tmp_path, cases))


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "results.xml")
