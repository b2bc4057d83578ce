# ----------------------------------------------------------------------------
# flow_bench.py : stock OpenROAD flow of rx_logic and its slack
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
TIMING   = ROOT / "flow" / "timing.tcl"
STAGE    = Path("ihp-sg13g2") / "rx_logic" / "base"
FOLDERS  = ("logs", "objects", "reports", "results")
TOOLS    = ("make", "yosys", "openroad")
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
BUS_BITS = 12
THREADS  = 2

PATH_LINE = re.compile(r"(worst|bus) (\S+) (setup|hold) (-?\d+\.\d+) (\S+) -> (\S+)$")
FIGURE_LINE = re.compile(r"(cells|cell_area_um2|die_area_um2) (\d+(?:\.\d+)?)$")
BUS_PORT = re.compile(r"data_in\[(\d+)\]$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def parse_timing(text):
    """Worst slack of each corner and check, each bus bit's slack, cells and areas."""
    worst, bus, figures = {}, {}, {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise FlowError(f"timing report line {number} follows its end: {line!r}")
        if line == "end":
            ended = True
            continue
        path = PATH_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if path:
            kind, corner, check, slack, start = path.group(1, 2, 3, 4, 5)
            if corner not in CORNERS:
                raise FlowError(f"timing report line {number} names corner {corner!r}")
            if kind == "worst":
                worst[corner, check] = float(slack)
                continue
            bit = BUS_PORT.match(start)
            if not bit:
                raise FlowError(f"timing report line {number} starts a bus path at {start!r}")
            bus[corner, check, int(bit.group(1))] = float(slack)
        elif figure:
            figures[figure.group(1)] = float(figure.group(2))
        else:
            raise FlowError(f"timing report line {number} is not understood: {line!r}")

    if not ended:
        raise FlowError("the timing report has no end line, so the timing run stopped early")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in worst]
    missing += [f"data_in[{bit}] {corner} {check}" for bit in range(BUS_BITS)
                for corner in CORNERS for check in CHECKS if (corner, check, bit) not in bus]
    missing += [name for name in ("cells", "cell_area_um2", "die_area_um2") if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    if set(bit for _, _, bit in bus) != set(range(BUS_BITS)):
        raise FlowError(f"the timing report has bus bits beyond the {BUS_BITS} of data_in")
    return worst, bus, figures


def parse_derate(text):
    """Smallest derate in percent over cells and nets, early and late, as the timer wrote it back."""
    factors = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"derate line {number} ends in no factor: {line.strip()!r}") from None
        unknown = set(flags) - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                "-clock", "-data", "-rise", "-fall"}
        if unknown:
            raise FlowError(f"derate line {number} is not a global derate: {line.strip()!r}")
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[side, kind, path, edge] = value

    needed = [(side, kind, path, edge) for side in ("early", "late") for kind in ("cell", "net")
              for path in ("clock", "data") for edge in ("rise", "fall")]
    missing = sorted({f"{side} {kind}" for side, kind, path, edge in needed if (side, kind, path, edge) not in factors})
    if missing:
        raise FlowError(f"the timing run holds no derate for {', '.join(missing)}")
    margins = [(factors[key] - 1.0 if key[0] == "late" else 1.0 - factors[key]) * 100.0 for key in needed]
    return min(margins)


def parse_violations(report, log):
    """Violations of the detailed router, from its DRC report, checked against its log."""
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = [int(match.group(1)) for match in VIOLATIONS_LINE.finditer(log)]
    if not counts:
        raise FlowError("the detailed router's log holds no violation count")
    if counts[-1] != listed:
        raise FlowError(f"the detailed router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make(folder, flow_home, target, log_name, variables=(), env=None):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", target, *variables]
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, **(env or {})})
    if result.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"'make {target}' stopped with status {result.returncode} (log {log}):\n{tail}")


def read(path, what):
    if not path.is_file():
        raise FlowError(f"the {what} {path} is missing")
    return path.read_text(errors="replace")


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed on this machine")

    # Every run starts from synthesis, with nothing left from an earlier one.
    folder.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    make(folder, flow_home, str(folder / "logs" / STAGE / "6_report.log"), "flow.log")

    report = folder / "reports" / STAGE / "flow_timing.rpt"
    constraints = folder / "reports" / STAGE / "flow_timing.sdc"
    make(folder, flow_home, "run", "timing.log", [f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=7_timing"],
         {"INDAR_TIMING_REPORT": str(report), "INDAR_TIMING_SDC": str(constraints)})

    worst, bus, figures = parse_timing(read(report, "timing report"))
    derate = parse_derate(read(constraints, "constraints written by the timing run"))
    violations = parse_violations(read(folder / "reports" / STAGE / "5_route_drc.rpt", "detailed router's report"),
                                  read(folder / "logs" / STAGE / "5_2_route.log", "detailed router's log"))
    return worst, bus, figures, derate, violations


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def summary(worst, bus, figures, derate, violations):
    """Figures of the bench by name, the worst slack over both corners and the bus bits first."""
    result = {}
    for check in CHECKS:
        every = [value for key, value in worst.items() if key[1] == check]
        every += [value for key, value in bus.items() if key[1] == check]
        result[f"{check}_slack_ns"] = min(every)
    result["route_violations"] = violations
    result["derate_pct"] = derate
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{corner}_{check}_slack_ns"] = worst[corner, check]
    for check in CHECKS:
        result[f"bus_{check}_slack_ns"] = min(value for key, value in bus.items() if key[1] == check)
    result["cells"] = int(figures["cells"])
    result["cell_area_um2"] = figures["cell_area_um2"]
    result["die_area_um2"] = figures["die_area_um2"]
    return result


def print_figures(worst, bus, figures, derate, violations):
    print(f"{'bus bit':<12s}" + "".join(f"{corner + ' ' + check:>12s}" for corner in CORNERS for check in CHECKS))
    for bit in range(BUS_BITS):
        print(f"data_in[{bit}]".ljust(12) + "".join(f"{bus[corner, check, bit]:12.4f}"
                                                   for corner in CORNERS for check in CHECKS))

    for name, value in summary(worst, bus, figures, derate, violations).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_um2"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs rx_logic through the stock flow and prints its slack.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args(argv)

    try:
        results = run_flow(Path(args.folder).resolve())
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print_figures(*results)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
