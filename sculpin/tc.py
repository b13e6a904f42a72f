"""The ac, cmfb and dc benches at the hottest and coldest combinations with the resistor bodies at the card's
temperature coefficients, beside the same runs with the flat bodies that ngspice simulates."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import SculpinError, design, kits, lookup, model, passive

CELL = "fdota"
BENCHES = ("ac", "cmfb", "dc")
KINDS = ("schematic", "extracted")
VARIANTS = ("flat", "card")
# signoff names the netlist of each value in values.csv
NETLISTS = {"schematic": "schematic", "extracted": "layout"}
ROW_LINE = re.compile(r"row (\S+), (met|missed|not measured|measured)( on the schematic)?: (.*)")


def scale(text, kit, res, temp):
    """The netlist with every instance of the kit's resistor drawn so long that its body has the card's
    resistance at temp, and a list of (instance, l, scaled l)."""
    device = kits.kit(kit).resistor
    factor, offset = passive.body_scale(device, res, temp)

    # The body is scaled through the instance's l, because the subcircuit takes no other handle on it and
    # signoff matches an extracted netlist with the schematic by size. The card's body is rs (l - offset)/weff,
    # so l - offset is scaled and the heads keep the coefficients that ngspice already applies to them. The
    # poly capacitance of each end also follows l, by under 1 fF here against the 100 fF or more of the nets
    # it loads, and the voltage coefficient follows 1/l, which the few mV across each body leave unseen.
    lines = re.sub(r"\n[ \t]*\+", " ", text).split("\n")
    scaled = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not re.search(rf"(?i)\b{device}", line):
            continue
        models = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "xX" or not models or not re.fullmatch(rf"(?i){device}(_\w+)?", models[-1]):
            raise SculpinError(f"line {line.strip()!r} names {device} but is no instance of it that can be scaled")
        lengths = [k for k, word in enumerate(words) if re.match(r"(?i)l=", word)]
        if len(lengths) != 1:
            raise SculpinError(f"instance {words[0]} gives l {len(lengths)} times, not once")
        value = words[lengths[0]][2:]
        if not re.fullmatch(r"\d+\.?\d*(?:[eE][-+]?\d+)?", value):
            raise SculpinError(f"instance {words[0]} has l={value}, which is no plain length in um")
        length = float(value)
        if length <= offset:
            raise SculpinError(f"instance {words[0]} is {length:g} um long, within the {offset:g} um that the card "
                               "takes off its body")
        new = offset + factor * (length - offset)
        words[lengths[0]] = f"{words[lengths[0]][:2]}{new:.8g}"
        lines[index] = " ".join(words)
        scaled.append((words[0], length, new))
    if not scaled:
        raise SculpinError(f"the netlist holds no instance of {device}")
    return "\n".join(lines), scaled


def spec_rows(root, config):
    """The rows of a signoff configuration and of the limits file it includes that the benches judge without
    mismatch, with their limits."""
    config = Path(root, config)
    tables = [design.read_toml(config, "no signoff configuration")]
    if "include" in tables[0]:
        # signoff reads the include from the project's root
        tables.append(design.read_toml(Path(root, tables[0]["include"]), "no limits file, which the configuration "
                                       "includes"))
    rows = {}
    for table in reversed(tables):
        for row in table.get("spec", []):
            bench = row.get("figure", "").partition(".")[0]
            if bench in BENCHES and not row.get("stretch") and not row.get("samples"):
                if "min" not in row and "max" not in row:
                    raise SculpinError(f"{config}: row {row.get('name')} has no limit")
                rows[row["name"]] = {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")}
    if not rows:
        raise SculpinError(f"{config}: no row of the benches {', '.join(BENCHES)}")
    return rows


def outside(row, value):
    """Whether a figure lies past a limit of its row."""
    return row["min"] is not None and value < row["min"] or row["max"] is not None and value > row["max"]


def worst(row, values):
    """The figure of a list that lies furthest toward the row's limit."""
    margins = [min(value - row["min"] if row["min"] is not None else math.inf,
                   row["max"] - value if row["max"] is not None else math.inf) for value in values]
    return values[margins.index(min(margins))]


def verdicts(output, rows, kind):
    """The verdict, met or missed, that a signoff sim run printed on each of rows; refused where it printed a row
    twice or not at all, left it unmeasured, or judged it on another netlist than kind."""
    statuses = {}
    for line in output.split("\n"):
        match = ROW_LINE.fullmatch(line.strip())
        if match and match[1] in rows:
            if match[1] in statuses:
                raise SculpinError(f"signoff printed row {match[1]} twice")
            if match[2] not in ("met", "missed"):
                raise SculpinError(f"row {match[1]} was {match[2]}: {match[4]}")
            if bool(match[3]) != (kind == "schematic"):
                raise SculpinError(f"row {match[1]} was judged on another netlist than the {kind}")
            statuses[match[1]] = match[2]
    if missing := sorted(set(rows) - set(statuses)):
        raise SculpinError(f"signoff printed no verdict on row {', '.join(missing)}")
    return statuses


def judge(output, values_csv, rows, corners, temp, supplies, kind):
    """The worst figure of each row at each combination of one signoff sim run, checked against what signoff
    printed: {(row, corner, vdd): value}."""
    netlist = NETLISTS[kind]
    statuses = verdicts(output, rows, kind)

    values_csv = Path(values_csv)
    if not values_csv.is_file():
        raise SculpinError(f"{values_csv}: signoff wrote no values")
    found = {}
    with values_csv.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SculpinError(f"{values_csv}: columns {reader.fieldnames}, not row, where, value, unit, netlist")
        for number, line in enumerate(reader, 2):
            if line["row"] not in rows:
                continue
            match = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+)", line["where"] or "")
            try:
                value, at, vdd = float(line["value"]), float(match[2]), float(match[3])
            except (TypeError, ValueError):
                raise SculpinError(f"{values_csv}, line {number}: cannot read {line}") from None
            if line["netlist"] != netlist or match[1] not in corners or not math.isclose(at, temp) \
                    or not math.isfinite(value):
                raise SculpinError(f"{values_csv}, line {number}: {line} is not of this run")
            found.setdefault((line["row"], match[1], vdd), []).append(value)

    judged = {}
    for name, row in rows.items():
        for corner in corners:
            for vdd in supplies:
                if (name, corner, vdd) not in found:
                    raise SculpinError(f"{values_csv}: no value of row {name} at {corner}, {temp:g} C, {vdd:g} V")
                judged[name, corner, vdd] = worst(row, found[name, corner, vdd])
        missed = any(outside(row, judged[name, corner, vdd]) for corner in corners for vdd in supplies)
        if missed != (statuses[name] == "missed"):
            raise SculpinError(f"signoff says row {name} was {statuses[name]}, and its values in {values_csv} "
                               f"say {'missed' if missed else 'met'}")
    return judged


def run(kit, root, folder, jobs=4, signoff="signoff"):
    """Run every combination; the rows judged, every worst figure, the resistances of the design flat and at the
    card, and the missed figures."""
    if kit not in passive.FLAT_BODIES.values():
        raise SculpinError(f"kit {kit}: ngspice applies the temperature coefficients of its resistor, so there is "
                           "nothing to restore")
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    config = Path("signoff", f"ota_{kit}.toml")
    rows = spec_rows(root, config)
    combinations = model.combinations(kit, root)
    temps = sorted({c.temp for c in combinations})
    hot, cold = temps[-1], temps[0]
    supplies = sorted({c.vdd for c in combinations})
    groups = {}
    for combination in combinations:
        groups.setdefault(combination.res, [])
        if combination.corner not in groups[combination.res]:
            groups[combination.res].append(combination.corner)

    # flat netlists: the built schematic and signoff's own extraction of the layout
    schematic = root / "build" / "cells" / kit / f"{CELL}.spice"
    if not schematic.is_file():
        raise SculpinError(f"{schematic}: no schematic; make cell KIT={kit} writes it")
    extracted = root / "build" / "extracted" / f"{CELL}.spice"
    extracted.unlink(missing_ok=True)
    done = subprocess.run([signoff, "extract", str(config), CELL], cwd=root, capture_output=True, text=True)
    if done.returncode != 0 or not extracted.is_file():
        raise SculpinError(f"signoff extract exited with {done.returncode} and wrote no {extracted}: "
                           f"{(done.stdout + done.stderr).strip()[-400:]}")
    flat = {"schematic": schematic.read_text(), "extracted": extracted.read_text()}

    sized = design.load(design.design_path(root, kit), kit)
    table = passive.load(lookup.folder(kit, root) / "passive.json")
    records, resistors, missed = [], [], []
    for temp in (hot, cold):
        for res, corners in groups.items():
            here = folder / f"{res}_{temp:g}"
            netlists = {}
            for variant in VARIANTS:
                for kind in KINDS:
                    text = flat[kind]
                    if variant == "card":
                        text, _ = scale(text, kit, res, temp)
                    path = here / variant / f"{CELL}.{kind}.spice"
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(text)
                    netlists[variant, kind] = path
            factor, _ = passive.body_scale(kits.kit(kit).resistor, res, temp)
            for group, size in sized.res.items():
                resistors.append((res, temp, factor, group, size["w"], size["l"],
                                  passive.resistance(table, res, temp, size["w"], size["l"], card=False),
                                  passive.resistance(table, res, temp, size["w"], size["l"])))

            for variant in VARIANTS:
                for kind in KINDS:
                    out = here / variant / kind
                    command = [signoff, "sim", str(config), *BENCHES, "--corner", ",".join(corners),
                               "--at", f"temp={temp:g}", "--at", "vdd=" + ",".join(f"{v:g}" for v in supplies),
                               "--samples", "0", "--out", str(out), "-j", str(jobs),
                               "-D", f"schematic={netlists[variant, 'schematic']}",
                               "-D", f"extracted={netlists[variant, 'extracted']}"]
                    if kind == "schematic":
                        command.append("--schematic")
                    print(f"{kind}, {variant} bodies, {', '.join(corners)} at {temp:g} C", flush=True)
                    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
                    (here / variant / f"{kind}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
                    if done.returncode not in (0, 1):
                        raise SculpinError(f"signoff sim exited with {done.returncode}; see {here / variant / kind}.log")
                    judged = judge(done.stdout, out / "spec" / "values.csv", rows, corners, temp, supplies, kind)
                    if (done.returncode == 1) != any(outside(rows[name], value) for (name, *_), value in judged.items()):
                        raise SculpinError(f"signoff sim exited with {done.returncode} against its own verdicts; see "
                                           f"{here / variant / kind}.log")
                    for (name, corner, vdd), value in judged.items():
                        records.append((name, kind, variant, corner, temp, vdd, value))
                        if outside(rows[name], value):
                            missed.append((name, kind, variant, corner, temp, vdd, value))
    return rows, records, resistors, missed


def report(kit, rows, records, resistors, missed):
    """The figures of every row at every combination, flat and at the card's coefficients, as markdown."""
    lines = [f"# {CELL} on {kit} at the card's resistor temperature coefficients", "",
             "| resistor corner | temp (C) | body factor | resistor | w (um) | l (um) | flat (ohm) | card (ohm) |",
             "|---|---|---|---|---|---|---|---|"]
    for res, temp, factor, group, width, length, flat, card in resistors:
        lines.append(f"| {res} | {temp:g} | {factor:.4f} | {group} | {width:g} | {length:g} | {flat:.1f} | {card:.1f} |")
    values = {(name, kind, variant, corner, temp, vdd): value for name, kind, variant, corner, temp, vdd, value in records}
    places = list(dict.fromkeys((corner, temp, vdd) for _, _, _, corner, temp, vdd, _ in records))
    for name, row in rows.items():
        limit = " and ".join(f"{word} {row[key]:g}" for word, key in (("at least", "min"), ("at most", "max"))
                             if row[key] is not None)
        lines += ["", f"## {name} ({limit} {row['unit']})", "",
                  "| corner | temp (C) | vdd (V) | schematic, flat | schematic, card | extracted, flat | extracted, card |",
                  "|---|---|---|---|---|---|---|"]
        for corner, temp, vdd in places:
            cells = []
            for kind in KINDS:
                for variant in VARIANTS:
                    value = values[name, kind, variant, corner, temp, vdd]
                    cells.append(f"{value:.5g}" + " (missed)" * outside(row, value))
            lines.append(f"| {corner} | {temp:g} | {vdd:g} | " + " | ".join(cells) + " |")
    lines += ["", "## Missed", ""]
    lines += [miss_line(kit, rows, miss) for miss in missed] or ["none"]
    return "\n".join(lines) + "\n"


def miss_line(kit, rows, miss):
    name, kind, variant, corner, temp, vdd, value = miss
    row = rows[name]
    limit = "at least" if row["min"] is not None and value < row["min"] else "at most"
    bar = row["min"] if limit == "at least" else row["max"]
    bodies = "the card's" if variant == "card" else "flat"
    return (f"sculpin:tc:{kit}:{name} {value:.5g} {row['unit']} ({limit} {bar:g}) at {corner}, {temp:g} C, "
            f"{vdd:g} V on the {kind} with {bodies} resistor bodies")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sculpin.tc", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", metavar="DIR", help="folder of report.md and the runs (default: build/tc/KIT)")
    parser.add_argument("--jobs", type=int, default=4, help="cores of each signoff run (default: 4)")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or Path("build", "tc", arguments.kit))
    # a report of an earlier run must not stand for a run that fails
    (folder / "report.md").unlink(missing_ok=True)
    try:
        rows, records, resistors, missed = run(arguments.kit, Path.cwd(), folder, arguments.jobs, arguments.signoff)
    except SculpinError as error:
        print(f"sculpin tc: {error}", file=sys.stderr)
        return 1
    (folder / "report.md").write_text(report(arguments.kit, rows, records, resistors, missed))
    for miss in missed:
        print(miss_line(arguments.kit, rows, miss))
    print(f"{len(missed)} figures missed; every figure is in {folder / 'report.md'}")
    # a missed row fails the run, as it fails signoff sim, once the report is written
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
