"""Predictions of the sizing code against ngspice on the schematic of the sized cell."""

import concurrent.futures
import os
import statistics
from pathlib import Path

from . import SculpinError, circuit, design, kits, model, netlist, sizing, spice

# tt at 27 C and the nominal supply, and the two extreme corners of the limits file
POINTS = (("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98))
SAMPLES = 30
COPIES = 10
BENCHES = ("ac", "cmfb", "noise", "startup")


def surroundings():
    """The temperature parameter, nodeset and options of benches/ac.sp, which say why they are needed."""
    lines = (Path(__file__).resolve().parents[1] / "benches" / "ac.sp").read_text().split("\n")
    kept = []
    for line in lines:
        if line.startswith((".param celsius", ".nodeset", ".option")) or line.startswith("+") and kept[-1:] and \
                kept[-1].startswith((".nodeset", "+")):
            kept.append(line)
    if not any(line.startswith(".nodeset") for line in kept) or not kept[0].startswith(".param celsius"):
        raise SculpinError("benches/ac.sp holds no celsius parameter and nodeset for the operating point")
    return kept


INDUCTORS = ("lfbp_uv", "lfbn_uv")
# at a DC solution each inductor is a branch equation that holds to rounding, about 1e-16 V here,
# while ngspice's transient fallback left 40 to 230 mV across it, so 1 uV tells the two apart
BALANCE_UV = 1.0


def op_deck(kit):
    """Operating point in the ac bench's surroundings, printing the gm of every transistor, the supply current
    and the voltage across each inductor. The deck holds no default load, so the run must be given cload."""
    found = kits.kit(kit)
    lines = ["fdota gm of every transistor and supply current",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "ibias vdd ibias 10u", "vref vcm 0 {vdd/2}",
             "xdut vdd vss inp inn outp outn vcm ibias fdota", "cloadp outp 0 {cload}", "cloadn outn 0 {cload}",
             "lfbp outn inp 1e9", "lfbn outp inn 1e9", *surroundings(),
             ".control", "alterparam celsius=$temp", "reset", "op"]
    for name, group, polarity, *_ in circuit.TRANSISTORS:
        model_name = found.nmos if polarity == "n" else found.pmos
        lines.append(f"let gm_{name.lower()}_us = 1e6*@m.xdut.x{name.lower()}.m{model_name}[gm]")
        lines.append(f"print gm_{name.lower()}_us")
    lines += ["let idd_ua = -1e6*i(vsup)", "print idd_ua",
              "let lfbp_uv = 1e6*(v(outn)-v(inp))", "let lfbn_uv = 1e6*(v(outp)-v(inn))", "print lfbp_uv lfbn_uv",
              ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(output, log="ngspice"):
    """The figures of an op_deck run, refused unless its inductors hold the balance of a DC solution."""
    printed = spice.values(output, log)
    if "Transient op" in output:
        raise SculpinError(f"the gm and idd_ua figures come from ngspice's transient fallback, not a DC solution; see {log}")
    for name in INDUCTORS:
        value = _one(printed, name)
        if not abs(value) <= BALANCE_UV:
            raise SculpinError(f"{name} = {value:g} uV across the inductor, past {BALANCE_UV:g} uV, so the gm and "
                               f"idd_ua figures are no DC solution; see {log}")
    return printed


def _operating_point(text, folder, kit):
    return operating_point(spice.execute(text, folder, kit), Path(folder) / "run.log")


def mismatch_deck():
    """COPIES cells in the dc bench's TIA connection at DC, each with 1 uA into both outputs and cload on each
    output as in the dc bench, although an operating point does not see it."""
    lines = ["fdota output common-mode error and offset of independent copies over mismatch",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vcm 0 {vdd/2}"]
    for k in range(COPIES):
        lines += [f"ibias{k} vdd ibias{k} 10u", f"x{k} vdd vss inp{k} inn{k} outp{k} outn{k} vcm ibias{k} fdota",
                  f"rfbp{k} outn{k} inp{k} 1meg", f"rfbn{k} outp{k} inn{k} 1meg",
                  f"cloadp{k} outp{k} 0 {{cload}}", f"cloadn{k} outn{k} 0 {{cload}}",
                  f"istepp{k} 0 outp{k} 1u", f"istepn{k} 0 outn{k} 1u"]
    nodes = " ".join(f"v(outp{k})={{vdd/2}} v(outn{k})={{vdd/2}} v(inp{k})={{vdd/2}} v(inn{k})={{vdd/2}} "
                     + " ".join(f"v(x{k}.{net})={{vdd/2}}" for net in ("cms", "d1", "d2", "za", "zb"))
                     for k in range(COPIES))
    lines += [f".nodeset {nodes}", ".control", "op"]
    for k in range(COPIES):
        lines += [f"let cm{k}_mv = 1000*((v(outp{k})+v(outn{k}))/2-v(vcm))", f"let od{k}_mv = 1000*(v(outp{k})-v(outn{k}))",
                  f"print cm{k}_mv od{k}_mv"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _combination(combinations, corner, temp, vdd):
    for combination in combinations:
        if (combination.corner, combination.temp, combination.vdd) == (corner, temp, vdd):
            return combination
    raise SculpinError(f"the limits file signs off no combination {corner}, {temp} C, {vdd} V")


def load_parameter(load_pf):
    """The cload of every deck of the proof, from the load of the targets in pF."""
    return {"cload": f"{load_pf:.12g}p"}


def simulate(kit, cell, combination, folder, load_pf, jobs=None):
    """Every figure that the prediction states, from ngspice at one combination with load_pf on each output."""
    corner = spice.Corner(combination.process, combination.vdd, combination.temp, combination.res, combination.cap)
    params = load_parameter(load_pf)
    folder = Path(folder)
    root = Path(__file__).resolve().parents[1]
    work = {"op": (folder / "op.sp", False, 1)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(op_deck(kit))
    (folder / "mismatch.sp").write_text(mismatch_deck())
    for bench in BENCHES:
        work[bench] = (root / "benches" / f"{bench}.sp", False, 1)
    for seed in range(1, SAMPLES // COPIES + 1):
        work[f"mismatch{seed}"] = (folder / "mismatch.sp", True, seed)
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {name: pool.submit(_operating_point if name == "op" else spice.run,
                                     spice.deck(bench, [cell], kit, corner, mismatch, seed, params), folder / name, kit)
                   for name, (bench, mismatch, seed) in work.items()}
        printed = {name: future.result() for name, future in futures.items()}
    for name, *_ in circuit.TRANSISTORS:
        found[f"gm_{name}_us"] = _one(printed["op"], f"gm_{name.lower()}_us")
    found["idd_ua"] = _one(printed["op"], "idd_ua")
    found["gain_db"] = _one(printed["ac"], "gain_db")
    found["ugbw_mhz"] = _one(printed["ac"], "ugbw_mhz")
    found["pm_deg"] = _one(printed["ac"], "pm_deg")
    found["cmfb_pm_deg"] = _one(printed["cmfb"], "pm_deg")
    found["noise_nv"] = _one(printed["noise"], "vn_nv")
    found["trip_mv"] = _one(printed["startup"], "trip_mv")
    errors, offsets = [], []
    for seed in range(1, SAMPLES // COPIES + 1):
        for k in range(COPIES):
            errors.append(_one(printed[f"mismatch{seed}"], f"cm{k}_mv"))
            offsets.append(_one(printed[f"mismatch{seed}"], f"od{k}_mv"))
    found["cm_sigma_mv"] = statistics.stdev(errors)
    found["offset_sigma_mv"] = statistics.stdev(offsets)
    return found


def _one(printed, name):
    values = set(printed.get(name, []))
    if len(values) != 1:
        raise SculpinError(f"ngspice printed {name} as {printed.get(name)}, not once")
    return values.pop()


# figures compared, and how: linear gain, since a relative error of a figure in dB means little
COMPARED = ("idd_ua", "gain_db", "ugbw_mhz", "pm_deg", "cmfb_pm_deg", "noise_nv", "trip_mv", "cm_sigma_mv", "offset_sigma_mv")


def error(name, predicted, simulated):
    """Relative error of a prediction; the DC gain is compared as a voltage ratio."""
    if name == "gain_db":
        predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
    if simulated == 0:
        raise SculpinError(f"{name}: ngspice gives 0, so no relative error can be formed")
    return (predicted - simulated) / abs(simulated)


def sized_for(targets_file, design_file, kit):
    """The targets and the design, refused unless the design file records the digest of exactly these targets."""
    table = design.read_toml(design_file, f"no sizing results for kit {kit}")
    sized = design.parse(table, kit, str(design_file))
    targets = sizing.load_targets(targets_file, kit)
    record = table.get("prediction", {}).get("targets")
    if not isinstance(record, dict) or not isinstance(record.get("digest"), str):
        raise SculpinError(f"{design_file} records no [prediction.targets] digest, so it cannot be shown to be sized "
                           f"for {targets_file}; size it again")
    if record["digest"] != sizing.targets_digest(targets):
        raise SculpinError(f"{design_file} was sized for other targets than {targets_file} "
                           f"(it names {record.get('file', 'no file')}); size it from {targets_file} or give its own targets")
    return targets, sized


def compare(kit, root, folder, targets_file, design_file, jobs=None):
    """Rows (point, figure, predicted, simulated, error) for a sized design at the three points, with the load
    of its targets on each output."""
    root = Path(root)
    targets, sized = sized_for(targets_file, design_file, kit)
    combinations = model.combinations(kit, root)
    # ngspice holds the bodies of res_xhigh_po flat over temperature, so the model is compared with them flat
    m = model.Model(kit, root, targets.vcm_fraction, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6, card=False)
    sigma = sizing.sigma_of(kit, sized)
    folder = Path(folder)
    cell = folder / "fdota.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.text(sized))
    rows = []
    for corner, temp, vdd in POINTS:
        combination = _combination(combinations, corner, temp, vdd)
        predicted, _, _ = model.figures(m, sized, combination, sigma)
        predicted["trip_mv"] = model.trip(m, sized, combination)[0] * 1e3
        simulated = simulate(kit, cell, combination, folder / f"{corner}_{temp}_{vdd}", targets.load_pf, jobs)
        names = [f"gm_{name}_us" for name, *_ in circuit.TRANSISTORS if name not in IDLE] + list(COMPARED)
        for name in names:
            rows.append((combination, name, float(predicted[name]), simulated[name],
                         error(name, float(predicted[name]), simulated[name])))
    return rows


# the pull-downs are off in normal operation, so their gm is a leakage figure and not compared
IDLE = ("M13A", "M13B")


def table(rows):
    """One line a figure, with the prediction, ngspice and the error at each point."""
    points = list(dict.fromkeys(row[0] for row in rows))
    lines = ["| figure | " + " | ".join(f"{p.name}: predicted, ngspice, error" for p in points) + " |",
             "|---|" + "---|" * len(points)]
    for name in dict.fromkeys(row[1] for row in rows):
        cells = []
        for point in points:
            _, _, predicted, simulated, relative = next(row for row in rows if row[0] == point and row[1] == name)
            cells.append(f"{predicted:.4g}, {simulated:.4g}, {100 * relative:+.1f} %")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write(kit, root, targets_file, design_file, folder, jobs=None):
    """Compare a sized design with ngspice and write the table to table.md in folder."""
    folder = Path(folder)
    rows = compare(kit, root, folder / "runs", targets_file, design_file, jobs)
    path = folder / "table.md"
    path.write_text(f"<!-- written by 'sculpin proof --kit {kit}' from {design_file} and {targets_file} -->\n" + table(rows))
    return path
