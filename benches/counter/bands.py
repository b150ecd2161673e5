# ----------------------------------------------------------------------------
# bands.py  -  band tables and their counts for the band-check testbench
# ----------------------------------------------------------------------------
from pathlib import Path

CODES = 16
HEADER = "code,f_ghz"
REF_PERIOD_NS = 20.0


class BandTableError(ValueError):
    """A band table that is missing, incomplete or unreadable."""


def read_bands(path):
    """Frequency in GHz of codes 0 to 15 from a table of lines 'code,f_ghz',
    after '#' comment lines and the header."""
    path = Path(path)
    if not path.is_file():
        raise BandTableError(f"no band table {path}")

    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].replace(" ", "") != HEADER:
        raise BandTableError(f"{path}: the first line after the comments must be '{HEADER}'")

    frequencies = []
    for number, line in enumerate(lines[1:]):
        fields = [field.strip() for field in line.split(",")]
        try:
            code, frequency = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise BandTableError(f"{path}: cannot read '{line}'") from None
        if len(fields) != 2 or code != number:
            raise BandTableError(f"{path}: '{line}' is not code {number}")
        if not 0.1 < frequency < 10:
            raise BandTableError(f"{path}: {frequency} GHz at code {code} is not a VCO frequency")
        frequencies.append(frequency)

    if len(frequencies) != CODES:
        raise BandTableError(f"{path}: {len(frequencies)} codes, expected {CODES}")
    return frequencies


def expected_count(f_ghz, window):
    """div16 rising edges in a window of ref_clk cycles at 50 MHz."""
    return f_ghz / 16 * window * REF_PERIOD_NS


def div16_period_fs(f_ghz):
    """Period of f0/16 in whole, even femtoseconds, so that it splits into
    two equal halves."""
    return 2 * round(16 / f_ghz * 1e6 / 2)


def with_gap(frequencies, code):
    """The table with the step into code doubled and every later band moved
    down with it, as a missing bank unit would leave it."""
    extra = frequencies[code - 1] - frequencies[code]
    return [f if index < code else f - extra for index, f in enumerate(frequencies)]


def with_swap(frequencies, code):
    """The table with code and code + 1 exchanged."""
    swapped = list(frequencies)
    swapped[code], swapped[code + 1] = swapped[code + 1], swapped[code]
    return swapped
