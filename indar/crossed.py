# ----------------------------------------------------------------------------
# crossed.py : block benches at the crossed corners
# ----------------------------------------------------------------------------
import argparse
import datetime
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import clkpi_bench, clock_bench, spice
from .spice import Corner

CROSSINGS = [
    Corner("ss_cold",  "ss", 1.14, -25),
    Corner("ff_hot",   "ff", 1.14, 125),
    Corner("ss_bcs",   "ss", 1.14, 125, res="bcs", cap="bcs"),
    Corner("ff_wcs",   "ff", 1.26, -25, res="wcs", cap="wcs"),
]
SEEDS       = (1, 2, 3)
CLOCK_STOP  = 360e-9          # enable, 300 ns of settling and the settled window
FOLDER      = spice.ROOT / "build" / "crossed"
INCLUDE     = re.compile(r"^\s*\.include\s+(header|cells)\.spice\s*$", re.M | re.I)
FAILED      = re.compile(r"^.*(solution failed|\bfailed!).*$", re.M)


class CrossedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    source: str = "architecture"


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
ROWS = [
    Row("CTLE RLM, short route, boost 0",                "ctle",          "rlm",                  low=0.90,  source="specification"),
    Row("CTLE peaking, boost 0 (dB)",                    "ctle",          "peaking_min_db",       high=1.0,  source="specification"),
    Row("CTLE peaking, boost 7 (dB)",                    "ctle",          "peaking_max_db",       low=6.0,   source="specification"),
    Row("CTLE output common mode (V)",                   "ctle",          "output_cm_v",          low=0.75,  high=0.90),
    Row("DAC LSB (mV)",                                  "slicer_timing", "dac_lsb_mv",           low=1.97,  high=3.0),
    Row("DAC range, low end (mV)",                       "slicer_timing", "dac_range_low_mv",     high=-250),
    Row("DAC range, high end (mV)",                      "slicer_timing", "dac_range_high_mv",    low=250),
    Row("DAC smallest step (LSB)",                       "slicer_timing", "dac_step_min_lsb",     low=0),
    Row("DAC settling (ns)",                             "slicer_timing", "dac_settle_ns",        high=100),
    Row("Slicer delay, 5 mV (ps)",                       "slicer_timing", "slicer_delay_ps",      high=400),
    Row("Slicer hysteresis (mV)",                        "slicer_timing", "slicer_hysteresis_mv", high=3),
    *(row for state in (0, 1) for row in (
        Row(f"t_div smallest, state {state} (ps)",         "demux_timing",  f"t_div_min_ps_s{state}",     low=100),
        Row(f"t_div largest, state {state} (ps)",          "demux_timing",  f"t_div_max_ps_s{state}",     high=400),
        Row(f"Demux setup to window, state {state} (ps)",  "demux_timing",  f"window_setup_ps_s{state}",  low=480),
        Row(f"Demux hold to window, state {state} (ps)",   "demux_timing",  f"window_hold_ps_s{state}",   low=480),
        Row(f"Demux order errors, state {state}",          "demux_timing",  f"order_errors_s{state}",     high=0),
    )),
    Row(f"Offset untrimmed, worst of {len(SEEDS)} (mV)",  "offset",        "untrimmed_mv",         source="specification"),
    Row(f"Offset trimmed, worst of {len(SEEDS)} (mV)",    "offset",        "trimmed_mv",           high=12,   source="specification"),
    Row("Clock settled skew (ps)",                       "clock",         "skew_ps",              high=20,   source="specification"),
    Row("Clock settling (ns)",                           "clock",         "settle_ns",            high=300,  source="specification"),
    Row("Clock loop-off skew (ps)",                      "clock",         "skew_loop_off_ps",     source="specification"),
    Row("Clock settled vctl (V)",                        "clock",         "vctl_settled_v"),
    Row("Interpolator largest step (ps)",                "clkpi",         "step_max_ps",          high=48.8, source="specification"),
    Row("Interpolator smallest step (ps)",               "clkpi",         "step_min_ps",          low=1,     source="specification"),
    Row("Interpolator step 63 to 0 (ps)",                "clkpi",         "step_wrap_ps"),
    Row("Interpolator extra crossings",                  "clkpi",         "extra_crossings",      high=0,    source="specification"),
    Row("Interpolator missing crossings",                "clkpi",         "missing_crossings",    high=0),
    Row("Interpolator duty error (ps)",                  "clkpi",         "duty_error_ps",        low=-20,   high=20),
]


# Misses and failures that stand, with their reason
KNOWN = {
    ("ff_hot",  "output_cm_v"):          "tail current follows (vdd - Vgs)/R, which spreads the common mode by 0.147 V "
                                         "from ss_cold to ff_hot against a 0.15 V window",
    ("ss_cold", "slicer_delay_ps"):      "little overdrive in the StrongARM stack at -25 C and 1.14 V, best resizing 490 ps",
    ("ss_cold", "slicer_hysteresis_mv"): "decision memory in the slow regeneration, best resizing 3.9 mV",
    ("ff_wcs",  "demux_timing"):         "operating point of start state 0 does not converge with the iteration limits "
                                         "that ss_cold needs, and the deck runs both states in one ngspice run",
}


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f">= {row.low:g}"
    if row.high is not None:
        return f"<= {row.high:g}"
    return "printed"


def judge(row, results):
    """Worst value of a row over its runs, and its verdict: pass, miss or fail."""
    runs = [figures for (bench, _), figures in results.items() if bench == row.bench]
    if not runs:
        return None, "fail", "no run"
    for figures in runs:
        if isinstance(figures, str):
            return None, "fail", figures
        if row.figure not in figures:
            return None, "fail", f"{row.bench} printed no {row.figure}"
    values = [figures[row.figure] for figures in runs]
    if row.low is not None and row.high is None:
        value = min(values)
    elif row.high is not None and row.low is None:
        value = max(values)
    else:
        middle = (row.low + row.high) / 2 if row.low is not None else 0.0
        value = max(values, key=lambda item: abs(item - middle))
    if value != value:
        return value, "fail", "not a number"
    if (row.low is not None and value < row.low) or (row.high is not None and value > row.high):
        return value, "miss", ""
    return value, "pass", ""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def workspace(corner, folder, seed=None):
    """A workspace whose header carries the crossed corner's model sections."""
    ws = spice.Workspace("tt", folder, seed)
    ws.corner = corner
    ws.header.write_text(spice.header_text(corner, seed))
    return ws


def run_deck(ws, path):
    """A plain deck with the workspace's header and cells after its title line."""
    text = INCLUDE.sub("", Path(path).read_text())
    title, _, body = text.partition("\n")
    values, log = ws.run(Path(path).stem, f"{title}\n{ws.preamble()}{body}")

    # A failed .meas keeps the deck's start value, which can look like a figure.
    failed = FAILED.search(log)
    if failed:
        raise CrossedError(f"{Path(path).stem}: {failed.group(0).strip()}")
    return values


def run_ctle(ws):
    """The ctle command, with the variables that signoff would set."""
    corner = ws.corner
    environment = dict(ws.environment, SIGNOFF_HEADER=str(ws.header), SIGNOFF_NETLIST=str(ws.netlist),
                       SIGNOFF_DIR=str(ws.folder), SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp), SIGNOFF_RES=corner.res,
                       SIGNOFF_CAP=corner.cap, SIGNOFF_HBT=corner.hbt)
    done = subprocess.run([sys.executable, "-m", "indar.ctle_bench"], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True)
    (ws.folder / "ctle.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossedError(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}")
    return spice.values(done.stdout)


def run_clock(ws):
    return clock_bench.settle(ws, stop=CLOCK_STOP)


def run_clkpi(ws):
    """The interpolator's sweep over every code and back to 0, without its supply and noise runs."""
    return clkpi_bench.sweep(ws)


BENCHES = {
    "ctle":          run_ctle,
    "slicer_timing": lambda ws: run_deck(ws, spice.ROOT / "benches/slicer_timing.sp"),
    "demux_timing":  lambda ws: run_deck(ws, spice.ROOT / "benches/demux_timing.sp"),
    "offset":        lambda ws: run_deck(ws, spice.ROOT / "benches/offset.sp"),
    "clock":         run_clock,
    "clkpi":         run_clkpi,
}


def jobs(benches):
    return [(bench, seed) for bench in benches for seed in (SEEDS if bench == "offset" else (None,))]


def run_one(corner, bench, seed, root):
    name = bench if seed is None else f"{bench}_seed{seed}"
    try:
        ws = workspace(corner, root / corner.name / name, seed)
        return BENCHES[bench](ws)
    except Exception as error:
        return f"{type(error).__name__}: {error}".splitlines()[0][:200]


def run(corners, benches, root=FOLDER, workers=1):
    """Figures of every bench at every corner, or the error that stopped it."""
    tasks = [(corner, bench, seed) for corner in corners for bench, seed in jobs(benches)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda task: run_one(*task, root), tasks))
    results = {corner.name: {} for corner in corners}
    for (corner, bench, seed), figures in zip(tasks, done):
        results[corner.name][(bench, seed)] = figures
    return results


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table(corners, results, rows=ROWS):
    """Markdown table of every row at every corner, and the list of misses and failures."""
    names = [corner.name for corner in corners]
    lines = ["| Figure | Limit | Source | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    problems = []
    for row in rows:
        cells = []
        for name in names:
            value, verdict, reason = judge(row, results[name])
            text = "failed" if value is None else f"{value:.4g}"
            if verdict != "pass":
                text += f" ({verdict})"
                known = KNOWN.get((name, row.bench if verdict == "fail" else row.figure), "")
                detail = "; ".join(part for part in (reason, known) if part)
                problems.append(f"{name}: {row.label}: {verdict}" + (f" ({detail})" if detail else ""))
            cells.append(text)
        lines.append(f"| {row.label} | {limit_text(row)} | {row.source} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", problems


def sections(corner):
    """Model sections and conditions of a corner, as the header states them."""
    header = spice.header_text(corner)
    parts = re.findall(r"corner(\w+)\.lib (\w+)", header)
    return ", ".join(f"{section}" for part, section in parts if part in ("MOSlv", "RES", "CAP")) + \
        f", {corner.vdd:g} V, {corner.temp:g} C"


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.crossed")
    parser.add_argument("--corner", action="append", help="crossing or locked corner name (default: every crossing)")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="bench (default: all)")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args(argv)

    known = {corner.name: corner for corner in CROSSINGS} | spice.corners()
    try:
        corners = [known[name] for name in options.corner] if options.corner else CROSSINGS
    except KeyError as error:
        parser.error(f"no corner named {error}")
    benches = options.bench or list(BENCHES)
    folder = Path(options.folder).resolve()

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    results = run(corners, benches, folder, options.jobs)
    rows = [row for row in ROWS if row.bench in benches]
    text, problems = table(corners, results, rows)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    corner_lines = "".join(f"- {corner.name}: {sections(corner)}\n" for corner in corners)
    report = f"Revision {revision()}, started {started}, schematic leaves\n\n{corner_lines}\n{text}\n" + "".join(f"- {line}\n" for line in problems) + \
        f"\nCPU time (user, this command and its runs): {used / 60:.1f} min\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(report)
    print(report, end="")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
