"""Every target case of tests/cases/targets sized, proved against ngspice and simulated on its schematic with its own
load, then judged against the bounds of the specification and the aims of the case."""

import argparse
import csv
import dataclasses
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import SculpinError, cli, design, netlist, predict, proof, sizing, tc

CELL = "fdota"
# the start-up bench holds both outputs with sources and takes no cload, and signoff refuses a condition that a deck
# never uses, so that bench is simulated in a run of its own without the load
LOADED = ("ac", "cmfb", "dc")
UNLOADED = ("startup",)
COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    temps: tuple
    supplies: tuple
    samples: int = 0


@dataclasses.dataclass
class Judged:
    value: float
    where: str
    low: float | None
    high: float | None
    margin: float | None
    met: bool
    aimed: bool


@dataclasses.dataclass
class Case:
    name: str
    load_pf: float = math.nan
    aims: dict = dataclasses.field(default_factory=dict)
    sized: bool = False
    refusal: str = ""
    errors: list = dataclasses.field(default_factory=list)
    judged: dict = dataclasses.field(default_factory=dict)
    proof: tuple = ()
    proved: list = dataclasses.field(default_factory=list)
    merit: tuple = ()
    seconds: dict = dataclasses.field(default_factory=dict)


# the specification

def listed(value):
    return tuple(float(item) for item in (value if isinstance(value, list) else [value]))


def spec_rows(root, config):
    """The binding rows of a signoff configuration and the limits file it includes that the benches measure, and the
    typical corner as (name, temp, vdd)."""
    tables = [design.read_toml(Path(root, config), "no signoff configuration")]
    if "include" in tables[0]:
        # signoff reads the include from the project's root
        tables.append(design.read_toml(Path(root, tables[0]["include"]), "no limits file, which the configuration includes"))
    corners = [corner for table in tables for corner in table.get("corner", [])]
    typical = [corner for corner in corners if corner.get("process") == "tt"
               and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
    if not typical:
        raise SculpinError(f"{config}: no typical corner, where the mismatch rows are sampled")
    typical = typical[0]

    rows = {}
    # the limits file's rows first, as signoff prints them
    for table in reversed(tables):
        for entry in table.get("spec", []):
            bench = entry.get("figure", "").partition(".")[0]
            if entry.get("stretch") or bench not in LOADED + UNLOADED:
                continue
            name = entry.get("name", "")
            if "min" not in entry and "max" not in entry:
                raise SculpinError(f"{config}: row {name} has no limit")
            at = entry.get("at", {})
            if "temp" not in at or "vdd" not in at:
                raise SculpinError(f"{config}: row {name} gives no temperatures and supplies in at")
            samples = entry.get("samples", 0)
            chosen = entry.get("corners") or ([typical["name"]] if samples else [corner["name"] for corner in corners])
            rows[name] = Row(name, bench, entry.get("min"), entry.get("max"), entry.get("unit", ""), tuple(chosen),
                             listed(at["temp"]), listed(at["vdd"]), samples)
    if not rows:
        raise SculpinError(f"{config}: no binding row of the benches {', '.join(LOADED + UNLOADED)}")
    return rows, (typical["name"], float(typical["temp"]), float(typical["vdd"]))


# the case's aims

def read_targets(path, rows):
    """The load on each output in pF, and the aim of every row: {row: (low, high, margin)}. A row that the targets
    give no margin is aimed at its bound, except those that the sizing code takes a margin for."""
    table = design.read_toml(path, "no targets file")
    load = table.get("load_pf")
    if not isinstance(load, (int, float)) or isinstance(load, bool) or not 0 < load < 1e3:
        raise SculpinError(f"{path}: load_pf = {load!r} is no load in pF")
    margins = table.get("margins")
    if not isinstance(margins, dict):
        raise SculpinError(f"{path}: no [margins] table")
    aims = {}
    for name, row in rows.items():
        if name not in margins:
            if name in sizing.MARGIN_ROWS:
                raise SculpinError(f"{path}: margins.{name} is missing")
            aims[name] = (row.low, row.high, None)
            continue
        margin = margins[name]
        if not isinstance(margin, (int, float)) or isinstance(margin, bool) or not math.isfinite(margin) or margin < 0:
            raise SculpinError(f"{path}: margins.{name} = {margin!r} is no margin")
        aims[name] = (None if row.low is None else row.low + margin, None if row.high is None else row.high - margin,
                      float(margin))
    return float(load), aims


# the values of signoff sim

def parse_where(text):
    """(corner, temp, vdd, cload, sample) of a place in values.csv, such as 'tt cload=2p temp=27 vdd=1.8 sample 3'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ValueError(text)
    sample = None
    if len(words) > 2 and words[-2] == "sample":
        sample = int(words[-1])
        words = words[:-2]
    changes = dict(word.split("=", 1) for word in words[1:])
    if set(changes) - {"temp", "vdd", "cload"} or "temp" not in changes or "vdd" not in changes:
        raise ValueError(text)
    return words[0], float(changes["temp"]), float(changes["vdd"]), changes.get("cload"), sample


def read_values(path, rows, cload):
    """{row: [(value, where, (corner, temp, vdd))]} of one values.csv, refused unless every place of every row is
    there, each sample of a mismatch row at each place, and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise SculpinError(f"{path}: signoff wrote no values")
    found = {name: [] for name in rows}
    samples = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise SculpinError(f"{path}: columns {reader.fieldnames}, not {', '.join(COLUMNS)}")
        for number, line in enumerate(reader, 2):
            try:
                if None in line or None in line.values():
                    raise ValueError(line)
                corner, temp, vdd, given, sample = parse_where(line["where"])
                value = float(line["value"])
            except ValueError:
                raise SculpinError(f"{path}, line {number}: cannot read {line}") from None
            row = rows.get(line["row"])
            if row is None or line["netlist"] != "schematic" or line["unit"] != row.unit or given != cload \
                    or corner not in row.corners or temp not in row.temps or vdd not in row.supplies \
                    or (sample is None) != (row.samples == 0) or not math.isfinite(value):
                raise SculpinError(f"{path}, line {number}: {line} is not of this run")
            place = (corner, temp, vdd)
            found[row.name].append((value, line["where"], place))
            samples.setdefault((row.name, place), set()).add(sample)

    for name, row in rows.items():
        for corner in row.corners:
            for temp in row.temps:
                for vdd in row.supplies:
                    count = len(samples.get((name, (corner, temp, vdd)), ()))
                    if count != max(row.samples, 1):
                        raise SculpinError(f"{path}: row {name} has {count} of {max(row.samples, 1)} "
                                           f"{'samples' if row.samples else 'runs'} at {corner}, {temp:g} C, {vdd:g} V")
    return found


def margin(value, low, high):
    """How far a figure lies inside its bounds; negative past one."""
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def judge(rows, aims, values):
    """The worst figure of each row over every place and sample, against its bound and its aim."""
    judged = {}
    for name, row in rows.items():
        if not values.get(name):
            raise SculpinError(f"no value of row {name}")
        value, where, _ = min(values[name], key=lambda found: margin(found[0], row.low, row.high))
        low, high, given = aims[name]
        worst = min(values[name], key=lambda found: margin(found[0], low, high))
        judged[name] = Judged(value, where, low, high, given, margin(value, row.low, row.high) >= 0,
                              margin(worst[0], low, high) >= 0)
    return judged


def check_output(output, returncode, rows, judged):
    """Refuse a signoff sim run whose verdicts cannot be taken: a row left unmeasured, a verdict that the values
    contradict, or an exit status that neither 0 nor 1 explains."""
    statuses = tc.verdicts(output, rows, "schematic")
    for name, status in statuses.items():
        if (status == "met") != judged[name].met:
            raise SculpinError(f"signoff says row {name} was {status}, and its values say "
                               f"{'met' if judged[name].met else 'missed'}")
    missed = any(status == "missed" for status in statuses.values())
    if returncode not in (0, 1) or (returncode == 1) != missed:
        raise SculpinError(f"signoff sim exited with {returncode} with {'a' if missed else 'no'} row missed")


def figure_of_merit(rows, values, load_pf, typical):
    """UGBW x CL / Idd in MHz pF/mA at the typical corner's own temperature and supply, and the least over the places
    where both are simulated, with that place. Idd is the greatest of the dc bench's copies at a place."""
    for name in ("ugbw", "supply_current"):
        if name not in rows:
            raise SculpinError(f"no row {name}, which the figure of merit needs")
    bandwidth, current = {}, {}
    for value, _, place in values["ugbw"]:
        bandwidth[place] = min(value, bandwidth.get(place, math.inf))
    for value, _, place in values["supply_current"]:
        current[place] = max(value, current.get(place, -math.inf))
    merits = {place: bandwidth[place] * load_pf / (current[place] * 1e-3) for place in bandwidth if place in current}
    if typical not in merits:
        raise SculpinError(f"no ugbw and supply_current at {typical[0]}, {typical[1]:g} C, {typical[2]:g} V")
    worst = min(merits, key=merits.get)
    return merits[typical], merits[worst], worst


# the steps of one case

def timed(case, step, action):
    start = time.monotonic()
    try:
        return action()
    finally:
        case.seconds[step] = case.seconds.get(step, 0.0) + time.monotonic() - start


def size(case, kit, targets, folder):
    """The design file, or None where the sizing refuses the targets; that refusal is the case's result."""
    arguments = argparse.Namespace(kit=kit, targets=str(targets), out=str(folder), verbose=False)
    try:
        cli.run_size(arguments)
    except predict.Unreachable as error:
        case.refusal = f"sculpin size: {error}"
        return None
    path = folder / f"{CELL}.toml"
    if not path.is_file():
        raise SculpinError(f"sculpin size wrote no {path}")
    return path


def simulate(root, config, folder, benches, schematic, cload, jobs, signoff):
    """One signoff sim run on the schematic: (output, exit status, values.csv)."""
    command = [signoff, "sim", str(config), *benches, "--schematic", "-D", f"schematic={schematic}",
               "--out", str(folder), "-j", str(jobs)]
    if cload:
        command += ["--at", f"cload={cload}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    Path(f"{folder}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done.stdout, done.returncode, folder / "spec" / "values.csv"


def run_case(kit, root, targets, folder, jobs=4, signoff="signoff"):
    """Size, prove and simulate one case; an error that leaves the case unjudged is listed in case.errors."""
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    targets = Path(targets).resolve()
    config = Path("signoff", f"ota_{kit}.toml")
    case = Case(targets.stem)
    try:
        rows, typical = spec_rows(root, config)
        case.load_pf, case.aims = read_targets(targets, rows)
        # an earlier run's design, proof and values are removed, so that none is taken for this run's
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        sized = timed(case, "size", lambda: size(case, kit, targets, folder))
    except SculpinError as error:
        case.errors.append(str(error))
        return case
    if sized is None:
        return case
    case.sized = True

    schematic = folder / f"{CELL}.spice"
    try:
        schematic.write_text(netlist.text(design.load(sized, kit)))
    except SculpinError as error:
        case.errors.append(str(error))
        return case

    def prove():
        found = proof.compare(kit, root, folder / "proof" / "runs", targets, sized, jobs)
        (folder / "proof").mkdir(exist_ok=True)
        (folder / "proof" / "table.md").write_text(
            f"<!-- written by sculpin.cases from {sized} and {targets} -->\n" + proof.table(found))
        return found

    try:
        case.proved = timed(case, "proof", prove)
        worst = proof.largest(case.proved)
        case.proof = (worst.error, worst.name, worst.point.name)
    except SculpinError as error:
        case.errors.append(f"proof: {error}")

    cload = f"{case.load_pf:.12g}p"
    cells = (folder.relative_to(root) if folder.is_relative_to(root) else folder) / "{cell}.spice"
    values = {}
    for benches, given, out in ((LOADED, cload, folder / "signoff"), (UNLOADED, None, folder / "signoff_startup")):
        chosen = {name: row for name, row in rows.items() if row.bench in benches}
        try:
            output, returncode, path = timed(case, "sim", lambda: simulate(root, config, out, benches, cells, given,
                                                                          jobs, signoff))
            found = read_values(path, chosen, given)
            judged = judge(chosen, case.aims, found)
            check_output(output, returncode, chosen, judged)
        except SculpinError as error:
            case.errors.append(f"signoff sim {' '.join(benches)}: {error}; see {out}.log")
            continue
        values.update(found)
        case.judged.update(judged)
    if "ugbw" in values and "supply_current" in values:
        try:
            case.merit = figure_of_merit(rows, values, case.load_pf, typical)
        except SculpinError as error:
            case.errors.append(str(error))
    return case


# the table

def number(value):
    return f"{value:.4g}"


def bounds_text(low, high, unit):
    words = [f">= {number(low)}" if low is not None else "", f"<= {number(high)}" if high is not None else ""]
    return " and ".join(word for word in words if word) + f" {unit}".rstrip()


def aims_text(case, rows):
    return ", ".join(f"{name} {bounds_text(low, high, rows[name].unit if name in rows else '')}"
                     for name, (low, high, given) in case.aims.items() if given is not None)


def misses_text(case, rows, kind):
    words = []
    for name, found in case.judged.items():
        row = rows[name]
        if kind == "bound" and not found.met:
            words.append(f"{name} {number(found.value)} {row.unit} ({bounds_text(row.low, row.high, row.unit)}) "
                         f"at {found.where}")
        if kind == "aim" and found.met and not found.aimed:
            words.append(f"{name} {number(found.value)} {row.unit} (aim {bounds_text(found.low, found.high, row.unit)}) "
                         f"at {found.where}")
    return ", ".join(words) or "none"


def sizing_text(case):
    if case.refusal:
        return f"refused: {case.refusal}"
    return "sized" if case.sized else "not sized"


def verdict_text(case, rows):
    if case.refusal:
        return "not simulated (refused)"
    if case.errors:
        return "not judged: " + "; ".join(case.errors)
    if len(case.judged) != len(rows):
        return "not judged"
    return "every row met at every combination" if all(found.met for found in case.judged.values()) else "missed"


def table(cases, rows, typical):
    """build/cases/table.md: one line a case, then every row of each simulated case."""
    corner, temp, vdd = typical
    lines = ["# Target cases of the sizing code", "",
             "Each case is sized, proved against ngspice at every corner of the limits file (build/cases/proof.md) and "
             "simulated on its schematic with its own load at every combination of the specification, with every "
             "mismatch sample at the typical corner. "
             "A row's aim is its bound moved inward by the case's margin. A miss of an aim is listed only where the "
             "bound is met. The figure of merit is UGBW x CL / Idd, with Idd the greatest of the three copies of the "
             "dc bench (bias included).", "",
             f"| case | load (pF) | aims | sizing | bounds in ngspice | missed bounds | missed aims | "
             f"largest proof error | merit at {corner}, {temp:g} C, {vdd:g} V (MHz pF/mA) | least merit | time (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        proved = f"{100 * case.proof[0]:+.1f} % ({case.proof[1]} at {case.proof[2]})" if case.proof else ""
        merit = number(case.merit[0]) if case.merit else ""
        least = f"{number(case.merit[1])} at {case.merit[2][0]}, {case.merit[2][1]:g} C, {case.merit[2][2]:g} V" \
            if case.merit else ""
        seconds = ", ".join(f"{step} {value:.0f}" for step, value in case.seconds.items())
        simulated = bool(case.judged)
        cells = [case.name, f"{case.load_pf:g}", aims_text(case, rows), sizing_text(case), verdict_text(case, rows),
                 misses_text(case, rows, "bound") if simulated else "", misses_text(case, rows, "aim") if simulated else "",
                 proved, merit, least, seconds]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")

    for case in cases:
        if not case.judged:
            continue
        lines += ["", f"## {case.name}", "", "| row | bound | aim | worst | where | bound met | aim met |",
                  "|---|---|---|---|---|---|---|"]
        for name, found in case.judged.items():
            row = rows[name]
            aim = bounds_text(found.low, found.high, row.unit) if found.margin is not None else "no margin"
            lines.append(f"| {name} | {bounds_text(row.low, row.high, row.unit)} | {aim} | {number(found.value)} "
                         f"{row.unit} | {found.where} | {'yes' if found.met else 'no'} | "
                         f"{'yes' if found.aimed else 'no'} |")
    return "\n".join(lines) + "\n"


def proof_text(cases):
    """build/cases/proof.md: the error of every figure of each proved case at every corner."""
    lines = ["# Proof of the target cases", "",
             "The predictions for each sized case are compared with ngspice on its schematic at every corner of the limits "
             f"file, at the corner's own supply and temperature and with the case's load. The figures over mismatch come from "
             f"{proof.SAMPLES} samples at {predict.TYPICAL}, with the error against the first {proof.FEW} in parentheses. "
             "The gain is compared as a voltage ratio. Each case's own table in NAME/proof/table.md gives the predicted "
             "and simulated figures."]
    for case in cases:
        if case.proved:
            lines += ["", f"## {case.name}", "", proof.table(case.proved, errors_only=True).rstrip("\n")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sculpin.cases", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--targets", default="tests/cases/targets", help="folder of the target files")
    parser.add_argument("--out", default="build/cases", help="folder of table.md and of each case's runs")
    parser.add_argument("--jobs", type=int, default=4, help="cores of each proof and signoff run (default: 4)")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        rows, typical = spec_rows(root, Path("signoff", f"ota_{arguments.kit}.toml"))
    except SculpinError as error:
        print(f"sculpin cases: {error}", file=sys.stderr)
        return 1
    files = sorted(Path(arguments.targets).glob("*.toml"))
    if not files:
        print(f"sculpin cases: {arguments.targets} holds no target file", file=sys.stderr)
        return 1
    cases = []
    for path in files:
        print(f"case {path.stem}", flush=True)
        case = run_case(arguments.kit, root, path, Path(arguments.out, path.stem), arguments.jobs, arguments.signoff)
        cases.append(case)
        print(f"  {sizing_text(case)}, {verdict_text(case, rows)}", flush=True)
        for step, value in case.seconds.items():
            print(f"  {step}: {value:.1f} s", flush=True)
    path = Path(arguments.out, "table.md")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table(cases, rows, typical))
    Path(arguments.out, "proof.md").write_text(proof_text(cases))
    unjudged = [case.name for case in cases if case.errors]
    print(f"{len(cases)} cases, {len(unjudged)} not judged; every figure is in {path}, every proof error in "
          f"{Path(arguments.out, 'proof.md')}")
    if unjudged:
        print(f"sculpin cases: {', '.join(unjudged)} could not be judged", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
