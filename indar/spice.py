# ----------------------------------------------------------------------------
# spice.py : corner header, cell netlist and ngspice batch runs
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = ROOT / "signoff/indar.limits.toml"
LEAVES = ["rxterm", "bias", "ctle", "slicer", "sdac", "demux", "clkdiv", "clkpi", "clkrx"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\b", re.M)
KIT_MOS = re.compile(r"^sg13_[lh]v_[np]mos$", re.I)
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such vector|^Undefined parameter", re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------
def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(**{key: entry[key] for key in ("name", "process", "vdd", "temp")},
                                  **{key: entry[key] for key in ("res", "cap", "hbt") if key in entry})
            for entry in table["corner"]}


def current_corner(name=None):
    """The corner that signoff set, or the named one from the locked limits."""
    if name is None and "SIGNOFF_CORNER" in os.environ:
        environ = os.environ
        return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                      float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_RES", "typ"),
                      environ.get("SIGNOFF_CAP", "typ"), environ.get("SIGNOFF_HBT", "typ"))
    table = corners()
    if (name or "tt") not in table:
        raise SpiceError(f"no corner named {name!r} in {LIMITS.name}")
    return table[name or "tt"]


def header_text(corner, seed=None):
    """The same model sections as signoff's header; a seed selects the mismatch sections."""
    end = "_mismatch" if seed else ""
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}",
                "HBT": f"hbt_{corner.hbt}{end}", "DIO": f"dio_{dio}"}
    lines = [f"* {corner.name}", *(f".lib {MODELS}/corner{part}.lib {section}" for part, section in sections.items()),
             f".option seed={seed or 1}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def schematics(leaves):
    """The schematic netlists of the leaves, one after another."""
    return "".join((ROOT / "circuits" / f"{leaf}.sp").read_text() + "\n" for leaf in leaves)


class Workspace:
    """A run folder with the header and the cell netlist that the decks include."""

    def __init__(self, corner=None, folder=None, seed=None, fixtures=()):
        inside = "SIGNOFF_HEADER" in os.environ and corner is None
        self.corner = current_corner(corner)
        if folder is None:
            folder = os.environ["SIGNOFF_DIR"] if inside else tempfile.mkdtemp(prefix=f"indar_{self.corner.name}_")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = dict(os.environ, OMP_NUM_THREADS="1")
        if inside:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
            self.add_fixtures(fixtures)
            return
        self.seed = seed
        self.header = self.folder / "header.spice"
        self.header.write_text(header_text(self.corner, seed))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(schematics(LEAVES))
        init = self.folder / "init"
        init.mkdir(exist_ok=True)
        osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
        (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                                                    *(f"osdi {path}" for path in osdi)]) + "\n")
        self.environment["SPICE_USERINIT_DIR"] = str(init)
        self.environment["PDK"] = "ihp-sg13g2"

    def add_fixtures(self, fixtures):
        """Schematic leaves that a bench places around the cells that signoff gives it.

        A configuration of one drawn block hands over that block alone, so the bench
        brings its termination, bias and load from their schematics.
        """
        given = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.M | re.I))
        missing = [leaf for leaf in fixtures if leaf not in given]
        if not missing:
            return
        combined = self.folder / "cells_with_fixtures.spice"
        combined.write_text(f".include {self.netlist}\n" + schematics(missing))
        self.netlist = combined

    def merged_netlist(self):
        """The cell netlist with parallel transistors merged, written beside the run.

        A mismatch sample keeps the netlist as given, because the kit draws the mismatch
        of every instance apart and in netlist order.
        """
        if self.seed or "_mismatch" in self.header.read_text():
            return self.netlist
        merged = self.folder / "cells_merged.spice"
        merged.write_text(f"* {self.netlist.name} with parallel transistors merged by indar.spice\n"
                          + merge_parallel(inlined(self.netlist)))
        return merged

    def preamble(self, with_lane=False, merged=False):
        netlist = self.merged_netlist() if merged else self.netlist
        lines = [f".include {self.header}", f".include {netlist}"]
        if with_lane:
            lines.append(f".include {ROOT / 'circuits/lane.sp'}")
        return "\n".join(lines) + "\n"

    def run(self, name, deck):
        """Runs one deck in batch mode and returns its printed values and log text."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.out").write_text(text)
        fatal = FATAL.search(text)
        if done.returncode != 0 or fatal:
            line = fatal.group(0) if fatal else f"exit {done.returncode}"
            raise SpiceError(f"{name}: ngspice failed ({line.strip()}); see {self.folder / (name + '.out')}")
        return values(text), text


# ----------------------------------------------------------------------------
# Parallel transistors
# ----------------------------------------------------------------------------
def number(text):
    """A SPICE number with its scale suffix, or None for an expression."""
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not found:
        return None
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def inlined(path, depth=0):
    """A netlist file's text with its .include lines replaced by the files they name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if depth < 4 and len(words) == 2 and words[0].lower() == ".include":
            lines.append(inlined(Path(path).parent / words[1].strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def merge_parallel(text):
    """The netlist with the kit transistors of each subcircuit that share all four nets
    and their size as one instance of multiplicity m, and dummies (all four terminals
    on one net) left out.

    Each finger of an extracted block is its own instance. Source and drain are swapped
    where needed, since the model is symmetric, and the junction areas and perimeters
    are averaged, weighted by m, so the merged instance carries their sum. Without
    mismatch the circuit is the same.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    out, groups = [], {}
    for line in joined:
        words = line.split()
        if words and words[0].lower().startswith((".subckt", ".ends")):
            groups = {}
        device = parallel_key(words)
        if device is None:
            out.append(line)
            continue
        key, nets, size, junction = device
        if len(set(nets)) == 1:
            continue
        if key not in groups:
            groups[key] = (len(out), words[0], nets, size, [junction])
            out.append(line)
            continue
        index, name, nets, size, members = groups[key]
        members.append(junction)
        out[index] = merged_line(name, nets, key[0], size, members)
    return "\n".join(out) + "\n"


def parallel_key(words):
    """Grouping key, nets, size and (m, junction) of a kit transistor line, or None."""
    if len(words) < 6 or not words[0].lower().startswith("x") or not KIT_MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            return None
        params[name.lower()] = value
    drain, gate, source, bulk = words[1:5]
    multiplicity = number(params.pop("m", "1"))
    junction = {name: params.pop(name) for name in JUNCTION if name in params}
    junction = {name: number(value) for name, value in junction.items()}
    if multiplicity is None or None in junction.values():
        return None
    # Source and drain swap only where the junctions are given, because the kit gives
    # the source the outer diffusions of an even finger count when it computes them.
    if source < drain and len(junction) == len(JUNCTION):
        drain, source = source, drain
        junction = {{"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name]: value for name, value in junction.items()}
    size = tuple(sorted(params.items()))
    key = (words[5].lower(), drain, gate, source, bulk, size, tuple(sorted(junction)))
    return key, (drain, gate, source, bulk), size, (multiplicity, junction)


def merged_line(name, nets, model, size, members):
    total = sum(multiplicity for multiplicity, _ in members)
    junction = {part: sum(multiplicity * values[part] for multiplicity, values in members) / total
                for part in members[0][1]}
    words = [name, *nets, model, *(f"{key}={value}" for key, value in size),
             *(f"{key}={value:.9g}" for key, value in junction.items())]
    if total != 1:
        words.append(f"m={total:.9g}")
    return " ".join(words)


def transmitter(far_p, far_n):
    """The bench transmitter's 50 ohm a side and 100 nF coupling, from txp and txn to the far nets."""
    return (f"rtxp txp txp_r 50\nrtxn txn txn_r 50\n"
            f"cacp txp_r {far_p} 100n\ncacn txn_r {far_n} 100n")


def values(text):
    """The 'name = number' lines of an ngspice log, the last of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def read_table(path, header=False):
    """Columns of a wrdata file: time or frequency, then one value a vector."""
    import numpy

    data = numpy.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SpiceError(f"{path} holds no table")
    return data
