# Controller calibration bench runner

import argparse
import ast
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TEST_MODULE = "test_sabuf_ctrl"
TOPLEVEL = "sabuf_ctrl"
SEED = 1


class ResultsError(Exception):
    pass


def bench_tests(path):
    """Names of the cocotb tests that the bench module defines."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def read_results(path, expected):
    """Map each expected test to True (passed) or False (failed) from a cocotb xUnit file.

    A missing or unparsable file, a test that is absent, repeated or unknown, or a test that was
    skipped raises ResultsError, since the bench then did not run as written.
    """
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results file {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} is unreadable: {error}") from error
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name not in expected:
            raise ResultsError(f"unknown test {name!r} in {path}")
        if name in results:
            raise ResultsError(f"test {name} reported twice in {path}")
        if case.find("skipped") is not None:
            raise ResultsError(f"test {name} was skipped")
        results[name] = case.find("failure") is None and case.find("error") is None
    missing = [name for name in expected if name not in results]
    if missing:
        raise ResultsError(f"tests missing from {path}: {', '.join(missing)}")
    return results


def build_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "cocotb"
    return ROOT / "build" / "cocotb"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=None, help="build folder (default: $SIGNOFF_DIR/cocotb or build/cocotb)")
    arguments = parser.parse_args(argv)
    folder = (arguments.build or build_folder()).resolve()
    expected = bench_tests(BENCH / f"{TEST_MODULE}.py")
    if not expected:
        print(f"logic: no cocotb tests found in {TEST_MODULE}.py", file=sys.stderr)
        return 1

    # The simulator's Python finds the bench module through the runner's own path.
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    from cocotb_tools.runner import get_runner

    # Build
    print(f"logic: building {TOPLEVEL} in {folder}", flush=True)
    results_file = folder / "results.xml"
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "logic" / "sabuf_ctrl.sv"], hdl_toplevel=TOPLEVEL, build_dir=folder,
                     build_args=["-Wall"], always=True)
    except (RuntimeError, SystemExit) as error:
        print(f"logic: build failed: {error}", file=sys.stderr)
        return 1

    # Run every test
    print(f"logic: running {len(expected)} tests", flush=True)
    if results_file.exists():
        results_file.unlink()
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder, test_dir=folder,
                    results_xml=str(results_file), seed=SEED, extra_env={"PYTHONDONTWRITEBYTECODE": "1"})
    except (RuntimeError, SystemExit) as error:
        print(f"logic: simulation failed: {error}", file=sys.stderr)
        return 1

    # Read the results
    try:
        results = read_results(results_file, expected)
    except ResultsError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in expected:
        print(f"logic: {name} {'passed' if results[name] else 'FAILED'}")
    failed = sum(not passed for passed in results.values())
    print(f"failed = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
