# ----------------------------------------------------------------------------
# logic_bench.py : RTL cases around the typical model
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

from . import training

LINKS = training.ROOT / "tests" / "cases" / "link_tt.json"
MODULE = "logic_cases"
FIGURES = ("timeout_flagged", "unknown_outputs")


def case_results(path):
    """(name, passed) of every case in the cocotb results file."""
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--links", default=str(LINKS), help="the typical corner's links of both routes")
    args = parser.parse_args(argv)

    links = Path(args.links).resolve()
    if not links.is_file():
        print(f"logic bench: the model's links {links} are missing", file=sys.stderr)
        return 1
    training.read_links(links)

    folder = Path(args.folder).resolve()
    figures_file = folder / f"{MODULE}.figures.json"
    figures_file.unlink(missing_ok=True)
    tests, failed = training.run_tests(folder, MODULE, env={"INDAR_LINKS": str(links), "INDAR_RESULT": str(figures_file)})

    cases = case_results(folder / f"{MODULE}.results.xml")
    for name, passed in cases:
        print(f"{name:<28s} {'pass' if passed else 'FAIL'}")
    figures = json.loads(figures_file.read_text()) if figures_file.is_file() else {}

    print(f"failures = {failed}")
    print(f"cases = {tests}")
    for name in FIGURES + ("phase_cycles_max",):
        if name in figures:
            print(f"{name} = {int(figures[name])}")
    missing = [name for name in FIGURES if name not in figures]
    if missing or len(cases) != tests:
        print(f"logic bench: no figure from the cases for {', '.join(missing) or 'every case'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
