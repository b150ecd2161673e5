# ----------------------------------------------------------------------------
# run.py  -  band-check testbench in Icarus, failures as a figure
# ----------------------------------------------------------------------------
import argparse
import re
import shutil
import sys
from pathlib import Path

from benches.counter.bands import BandTableError, read_bands
from benches.counter.results import ResultsError, read_results

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "rtl" / "sullcvco_bandcheck.sv"
TOP = "sullcvco_bandcheck"
MODULES = ["benches.counter.sweep_tests", "benches.counter.reset_tests"]
CORNERS = ["tt", "ss_cold", "ff_cold"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="counter")
    parser.add_argument("--out", default="build/counter", help="run folder")
    parser.add_argument("--bands", default="tests/cases", help="folder of band tables")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    bands = Path(arguments.bands).resolve()

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        sys.exit("counter: iverilog is not on the PATH")
    try:
        for corner in CORNERS:
            read_bands(bands / f"bands_{corner}.csv")
    except BandTableError as error:
        sys.exit(f"counter: {error}")

    from cocotb_tools.runner import get_runner

    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[SOURCE], hdl_toplevel=TOP, build_dir=out / "sim",
                     always=True, log_file=out / "build.log")
    except Exception as error:
        sys.exit(f"counter: {TOP} did not compile ({error}), see {out / 'build.log'}")

    # A failing test is a figure, and the simulator still exits with 0. A
    # non-zero exit, a missing results file or a missing regression summary
    # is a crash.
    results = out / "results.xml"
    log = out / "sim.log"
    try:
        runner.test(test_module=",".join(MODULES), hdl_toplevel=TOP, build_dir=out / "sim",
                    test_dir=out, results_xml=str(results), log_file=log, seed=1,
                    extra_env={"BANDCHECK_BANDS": str(bands)})
    except (RuntimeError, SystemExit) as error:
        sys.exit(f"counter: the simulation failed ({error}), see {log}")

    try:
        outcomes = read_results(results)
    except ResultsError as error:
        sys.exit(f"counter: {error}, see {log}")
    summary = re.search(r"TESTS=(\d+)\s+PASS=(\d+)\s+FAIL=(\d+)", log.read_text())
    if summary is None or int(summary.group(1)) != len(outcomes):
        sys.exit(f"counter: the simulation ended before its summary, see {log}")

    failing = [name for name, passed in outcomes.items() if not passed]
    print(f"tests = {len(outcomes)}")
    print(f"failures = {len(failing)}")
    for name in failing:
        print(f"failing: {name}")


if __name__ == "__main__":
    main()
