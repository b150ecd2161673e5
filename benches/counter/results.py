# ----------------------------------------------------------------------------
# results.py  -  failing tests from cocotb's xUnit results file
# ----------------------------------------------------------------------------
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ResultsError(RuntimeError):
    """A results file that is missing, unreadable or lists no test."""


def read_results(path):
    """{test name: passed} for every test case in the file. A test that
    failed, errored or was skipped did not pass."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path}: {error}") from None

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a test case without a name")
        if name in outcomes:
            raise ResultsError(f"{path}: test {name} appears twice")
        outcomes[name] = not any(case.find(tag) is not None
                                 for tag in ("failure", "error", "skipped"))
    if not outcomes:
        raise ResultsError(f"{path}: no test case")
    return outcomes
