"""Predictions of the sizing code against ngspice on the schematic of the sized cell."""

import concurrent.futures
import dataclasses
import math
import os
import re
import statistics
from pathlib import Path

from . import SculpinError, circuit, design, kits, model, netlist, predict, sizing, spice

BENCHES = ("ac", "cmfb", "noise", "startup")
BENCH_FOLDER = Path(__file__).resolve().parents[1] / "benches"

# mismatch samples at the typical corner; 250 estimate a standard deviation to 1/sqrt(2 x 249), 4.5 %
SAMPLES = 250
# cells of each run: an operating point costs least a sample with 25, a start-up ramp, whose time steps every copy
# shares, with 10
COPIES = 25
TRIP_COPIES = 10
MISMATCH_RUNS = SAMPLES // COPIES
TRIP_RUNS = SAMPLES // TRIP_COPIES
# the proof took 30 samples before, and that estimate is shown beside each sampled figure
FEW = 30
# a copy this far from vcm sits in a false state, as the ac bench judges its operating point
FALSE_STATE_MV = 200.0


def points(kit, root):
    """Each process corner of the limits file at its own supply and temperature."""
    return model.corner_combinations(kit, root)


def _bench(name):
    return (BENCH_FOLDER / f"{name}.sp").read_text().split("\n")


def surroundings():
    """The temperature parameter, nodeset and options of benches/ac.sp, which say why they are needed."""
    kept = []
    for line in _bench("ac"):
        if line.startswith((".param celsius", ".nodeset", ".option")) or line.startswith("+") and kept[-1:] and \
                kept[-1].startswith((".nodeset", "+")):
            kept.append(line)
    if not any(line.startswith(".nodeset") for line in kept) or not kept[0].startswith(".param celsius"):
        raise SculpinError("benches/ac.sp holds no celsius parameter and nodeset for the operating point")
    return kept


def _statements(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _copy(text, k):
    """A line of the ac bench's surroundings for copy k of a deck."""
    text = re.sub(r"\bv\((outp|outn|inp|inn)\)", rf"v(\g<1>{k})", text.replace("v(xdut.", f"v(x{k}."))
    if "xdut" in text or re.search(r"\bv\((outp|outn|inp|inn)\)", text):
        raise SculpinError(f"cannot name the nodes of copy {k} in {text[:60]!r}")
    return text


INDUCTORS = ("lfbp_uv", "lfbn_uv")
# at a DC solution each inductor is a branch equation that holds to rounding, about 1e-16 V here,
# while ngspice's transient fallback left 40 to 230 mV across it, so 1 uV tells the two apart
BALANCE_UV = 1.0


def op_deck(kit):
    """Operating point in the ac bench's surroundings, printing the gm, drain current and drain voltage of every
    transistor, the supply current and the voltage across each inductor. The deck holds no default load, so the run
    must be given cload."""
    found = kits.kit(kit)
    lines = ["fdota gm of every transistor and supply current",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "ibias vdd ibias 10u", "vref vcm 0 {vdd/2}",
             "xdut vdd vss inp inn outp outn vcm ibias fdota", "cloadp outp 0 {cload}", "cloadn outn 0 {cload}",
             "lfbp outn inp 1e9", "lfbn outp inn 1e9", *surroundings(),
             ".control", "alterparam celsius=$temp", "reset", "op"]
    for name, group, polarity, *_ in circuit.TRANSISTORS:
        device = f"@m.xdut.x{name.lower()}.m{found.nmos if polarity == 'n' else found.pmos}"
        short = name.lower()
        lines += [f"let gm_{short}_us = 1e6*{device}[gm]", f"let id_{short}_ua = 1e6*{device}[id]",
                  f"let vds_{short}_mv = 1000*{device}[vds]", f"print gm_{short}_us id_{short}_ua vds_{short}_mv"]
    lines += ["let idd_ua = -1e6*i(vsup)", "print idd_ua",
              "let lfbp_uv = 1e6*(v(outn)-v(inp))", "let lfbn_uv = 1e6*(v(outp)-v(inn))", "print lfbp_uv lfbn_uv",
              ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(output, log="ngspice"):
    """The figures of an op_deck run, refused unless its inductors hold the balance of a DC solution."""
    printed = direct(output, log)
    for name in INDUCTORS:
        value = _one(printed, name)
        if not abs(value) <= BALANCE_UV:
            raise SculpinError(f"{name} = {value:g} uV across the inductor, past {BALANCE_UV:g} uV, so the gm and "
                               f"idd_ua figures are no DC solution; see {log}")
    return printed


def direct(output, log="ngspice"):
    """The figures of an operating point, refused where ngspice fell back to a transient."""
    printed = spice.values(output, log)
    if "Transient op" in output:
        raise SculpinError(f"the figures come from ngspice's transient fallback, not a DC solution; see {log}")
    return printed


def saturation(printed):
    """The least margin in mV of the devices that must be saturated, formed as model.Point.saturation forms it
    (drain voltage above the larger of 2 ID/gm and 0.1 V), and its device."""
    margins = {}
    for name in model.SATURATED:
        short = name.lower()
        vds, current, gm = (_one(printed, f"{kind}_{short}_{unit}") for kind, unit in
                            (("vds", "mv"), ("id", "ua"), ("gm", "us")))
        if not gm > 0:
            raise SculpinError(f"ngspice gives {name} a gm of {gm:g} uS, so it has no saturation voltage")
        margins[name] = abs(vds) - max(2e3 * abs(current) / gm, 100.0)
    device = min(margins, key=lambda name: (margins[name], name))
    return margins[device], device


# the two sides of the balanced cell, whose devices carry equal figures
SIDES = {"d1": "d2", "inp": "inn", "outp": "outn", "za": "zb"}


def half(name):
    """The first-listed of a device and its twin on the other side of the cell, or the device itself."""
    swap = {**SIDES, **{b: a for a, b in SIDES.items()}}
    order = [device for device, *_ in circuit.TRANSISTORS]
    nets = {device: (group, tuple(rest)) for device, group, _, *rest in circuit.TRANSISTORS}
    if name not in nets:
        raise SculpinError(f"no transistor {name}")
    group, own = nets[name]
    mirrored = tuple(swap.get(net, net) for net in own)
    twins = [device for device, (other, found) in nets.items() if other == group and found == mirrored]
    return min([name, *twins], key=order.index)


def mismatch_deck(copies=COPIES):
    """Copies of the cell in the dc bench's TIA connection at DC, each with 1 uA into both outputs and cload on each
    output as in the dc bench, although an operating point does not see it, and each with the nodeset and options of
    the ac bench."""
    kept = _statements(surroundings())
    lines = ["fdota output common-mode error and offset of independent copies over mismatch",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vcm 0 {vdd/2}"]
    for k in range(copies):
        lines += [f"ibias{k} vdd ibias{k} 10u", f"x{k} vdd vss inp{k} inn{k} outp{k} outn{k} vcm ibias{k} fdota",
                  f"rfbp{k} outn{k} inp{k} 1meg", f"rfbn{k} outp{k} inn{k} 1meg",
                  f"cloadp{k} outp{k} 0 {{cload}}", f"cloadn{k} outn{k} 0 {{cload}}",
                  f"istepp{k} 0 outp{k} 1u", f"istepn{k} 0 outn{k} 1u"]
    lines += [line for line in kept if not line.startswith(".nodeset")]
    for line in kept:
        if line.startswith(".nodeset"):
            lines += [_copy(line, k) for k in range(copies)]
    lines += [".control", "alterparam celsius=$temp", "reset", "op"]
    for k in range(copies):
        lines += [f"let cm{k}_mv = 1000*((v(outp{k})+v(outn{k}))/2-v(vcm))", f"let od{k}_mv = 1000*(v(outp{k})-v(outn{k}))",
                  f"print cm{k}_mv od{k}_mv"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def common_modes(printed, copies, log="ngspice"):
    """(output CM error, offset) in mV of each copy of a mismatch_deck run, refused where a copy is in a false state."""
    found = []
    for k in range(copies):
        error, offset = _one(printed, f"cm{k}_mv"), _one(printed, f"od{k}_mv")
        if not abs(error) < FALSE_STATE_MV:
            raise SculpinError(f"copy {k} holds its outputs {error:g} mV from vcm, a false operating point; see {log}")
        found.append((error, offset))
    return found


def _take(lines, pattern, what):
    found = [match for line in lines if (match := re.match(pattern, line))]
    if len(found) != 1:
        raise SculpinError(f"benches/startup.sp holds {len(found)} lines of {what}, not one")
    return found[0]


def trip_deck(copies=TRIP_COPIES):
    """Copies of the cell in the start-up bench, each with its outputs held on the bench's ramp below vcm and its
    inputs at vss. The run goes on until the last copy has passed the bench's stop, and each copy prints the drop at
    which its su crosses the bench's threshold."""
    bench = _statements(_bench("startup"))
    ramp = _take(bench, r"vdrop vcm outp (.+)$", "the output ramp")[1]
    stop = _take(bench, r"stop when v\(xdut\.su\) (.+)$", "the stop")[1]
    tran = _take(bench, r"tran .+$", "the transient")[0]
    threshold = _take(bench, r"let quarter = (.+)$", "the threshold")[1]
    options = [line for line in bench if line.startswith(".option")]
    lines = ["fdota start-up detector trip point of independent copies over mismatch",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vcm 0 {vdd/2}", "vinp inp 0 0", "vinn inn 0 0",
             "vhalf half 0 {vdd/2}"]
    for k in range(copies):
        lines += [f"ibias{k} vdd ibias{k} 10u", f"x{k} vdd vss inp inn outp{k} outn{k} vcm ibias{k} fdota",
                  f"vdrop{k} vcm outp{k} {ramp}", f"vpair{k} outp{k} outn{k} 0"]
    least = "v(x0.su)"
    for k in range(1, copies):
        least = f"min({least},v(x{k}.su))"
    lines += [f"bleast least 0 v={least}", *options, ".control", f"stop when v(least) {stop}", tran,
              f"let quarter = {threshold}"]
    for k in range(copies):
        lines += [f"let sensed{k} = v(vcm)-v(x{k}.cms)", f"meas tran tripped{k} find sensed{k} when v(x{k}.su)=quarter rise=1",
                  f"let trip{k}_mv = 1000*tripped{k}", f"print trip{k}_mv"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trips(printed, copies):
    return [_one(printed, f"trip{k}_mv") for k in range(copies)]


def load_parameter(load_pf):
    """The cload of every deck of the proof, from the load of the targets in pF."""
    return {"cload": f"{load_pf:.12g}p"}


def decks(kit, cell, combination, folder, load_pf, sampled=False):
    """{run: deck text} of one combination with load_pf on each output, with the mismatch samples where sampled; the
    proof's own decks are written to folder, where the texts include them."""
    corner = spice.Corner(combination.process, combination.vdd, combination.temp, combination.res, combination.cap)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {"op": op_deck(kit), "nominal": mismatch_deck(1)}
    if sampled:
        written |= {"mismatch": mismatch_deck(), "trip": trip_deck()}
    for name, text in written.items():
        (folder / f"{name}.sp").write_text(text)
    work = {"op": (folder / "op.sp", False, 1), "nominal": (folder / "nominal.sp", False, 1)}
    work |= {bench: (BENCH_FOLDER / f"{bench}.sp", False, 1) for bench in BENCHES}
    if sampled:
        # every run draws with its own seed
        work |= {f"mismatch{run}": (folder / "mismatch.sp", True, run) for run in range(1, MISMATCH_RUNS + 1)}
        work |= {f"trip{run}": (folder / "trip.sp", True, MISMATCH_RUNS + run) for run in range(1, TRIP_RUNS + 1)}
    return {name: spice.deck(bench, [cell], kit, corner, mismatch, seed, load_parameter(load_pf))
            for name, (bench, mismatch, seed) in work.items()}


def _execute(name, text, folder, kit):
    log = Path(folder) / "run.log"
    if name == "op":
        return operating_point(spice.execute(text, folder, kit), log)
    if name == "nominal" or name.startswith("mismatch"):
        return direct(spice.execute(text, folder, kit), log)
    return spice.run(text, folder, kit)


def run(kit, work, jobs=None):
    """{key: printed values} of every (folder, run) key of work, whose values are deck texts, on jobs cores."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(_execute, key[1], text, key[0] / key[1], kit) for key, text in work.items()}
        return {key: future.result() for key, future in futures.items()}


def measured(printed):
    """Every figure of one combination that needs no sample: {run: printed values} to {figure: value}."""
    op = _printed(printed, "op")
    found = {f"gm_{name}_us": _one(op, f"gm_{name.lower()}_us") for name, *_ in circuit.TRANSISTORS}
    found["idd_ua"] = _one(op, "idd_ua")
    found["saturation_mv"], found["saturation_device"] = saturation(op)
    found["gain_db"] = _one(_printed(printed, "ac"), "gain_db")
    found["ugbw_mhz"] = _one(_printed(printed, "ac"), "ugbw_mhz")
    found["pm_deg"] = _one(_printed(printed, "ac"), "pm_deg")
    found["cmfb_pm_deg"] = _one(_printed(printed, "cmfb"), "pm_deg")
    found["noise_nv"] = _one(_printed(printed, "noise"), "vn_nv")
    found["trip_mv"] = _one(_printed(printed, "startup"), "trip_mv")
    found["cm_error_mv"] = common_modes(_printed(printed, "nominal"), 1)[0][0]
    return found


def _printed(printed, name):
    if name not in printed:
        raise SculpinError(f"no figures of the run {name}")
    return printed[name]


def samples(printed):
    """(output CM errors, offsets, trip points) in mV of every mismatch sample, refused unless every copy of every
    run printed each once."""
    pairs = [pair for run in range(1, MISMATCH_RUNS + 1) for pair in common_modes(_printed(printed, f"mismatch{run}"), COPIES)]
    trip_points = [value for run in range(1, TRIP_RUNS + 1) for value in trips(_printed(printed, f"trip{run}"), TRIP_COPIES)]
    return [error for error, _ in pairs], [offset for _, offset in pairs], trip_points


def spreads(errors, offsets, trip_points, sigmas):
    """{figure: (value, standard error of the estimate)} of the samples: the standard deviations, and the spreads of
    the worst-case rows of predict.predict formed the same way from the samples' means and standard deviations. The
    balanced cell has no systematic offset, so the offset spread is sigmas standard deviations, as predicted."""
    for label, values in (("output CM error", errors), ("offset", offsets), ("trip point", trip_points)):
        if len(values) < 2:
            raise SculpinError(f"{len(values)} samples of the {label} give no standard deviation")

    def deviation(values, times=1.0):
        s = times * statistics.stdev(values)
        return s, s / math.sqrt(2 * (len(values) - 1))

    def beyond(values, centre, sign):
        # the error of the mean and that of the deviation add
        s = statistics.stdev(values)
        return centre + sign * sigmas * s, s * math.sqrt(1 / len(values) + sigmas ** 2 / (2 * (len(values) - 1)))

    trip = statistics.fmean(trip_points)
    return {"cm_sigma_mv": deviation(errors), "offset_sigma_mv": deviation(offsets), "trip_sigma_mv": deviation(trip_points),
            "cm_error_spread_mv": beyond(errors, abs(statistics.fmean(errors)), 1),
            "offset_spread_mv": deviation(offsets, sigmas),
            "trip_spread_low_mv": beyond(trip_points, trip, -1), "trip_spread_high_mv": beyond(trip_points, trip, 1)}


def _one(printed, name):
    values = set(printed.get(name, []))
    if len(values) != 1:
        raise SculpinError(f"ngspice printed {name} as {printed.get(name)}, not once")
    return values.pop()


# the pull-downs are off in normal operation, so their gm is a leakage figure and not compared
IDLE = ("M13A", "M13B")
# figures compared at every point, each by its relative error
COMPARED = ("idd_ua", "gain_db", "ugbw_mhz", "pm_deg", "cmfb_pm_deg", "noise_nv", "trip_mv", "cm_error_mv", "saturation_mv")
# figures over mismatch, sampled at the typical corner only, where the sizing predicts them
SAMPLED = ("cm_sigma_mv", "offset_sigma_mv", "trip_sigma_mv", "cm_error_spread_mv", "offset_spread_mv",
           "trip_spread_low_mv", "trip_spread_high_mv")
DEVICE = "saturation_device"


def figures(combination):
    """The figures compared at one combination, with a relative error each."""
    names = [f"gm_{name}_us" for name, *_ in circuit.TRANSISTORS if name not in IDLE] + list(COMPARED)
    return names + list(SAMPLED) if combination.corner == predict.TYPICAL else names


@dataclasses.dataclass(frozen=True)
class Row:
    """One figure at one point; a sampled figure also holds the relative standard error of ngspice's estimate and the
    figure of the first FEW samples."""
    point: model.Combination
    name: str
    predicted: float | str
    simulated: float | str
    error: float | None
    estimate: float = 0.0
    few: float | None = None


def error(name, predicted, simulated):
    """Relative error of a prediction; the DC gain is compared as a voltage ratio."""
    if name == "gain_db":
        predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
    if simulated == 0:
        raise SculpinError(f"{name}: ngspice gives 0, so no relative error can be formed")
    if not math.isfinite(predicted) or not math.isfinite(simulated):
        raise SculpinError(f"{name}: predicted {predicted:g} against ngspice {simulated:g}, which gives no error")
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
    if record["digest"] != predict.targets_digest(targets):
        raise SculpinError(f"{design_file} was sized for other targets than {targets_file} "
                           f"(it names {record.get('file', 'no file')}); size it from {targets_file} or give its own targets")
    return targets, sized


def point_folder(folder, combination):
    return Path(folder) / f"{combination.corner}_{combination.temp}_{combination.vdd:g}"


def compare(kit, root, folder, targets_file, design_file, jobs=None):
    """Rows for a sized design at every corner of the limits file, with the load of its targets on each output and the
    figures over mismatch sampled at the typical corner."""
    root = Path(root)
    targets, sized = sized_for(targets_file, design_file, kit)
    combinations = points(kit, root)
    if not combinations:
        raise SculpinError(f"{kit}: the limits file names no corner")
    # ngspice holds the bodies of res_xhigh_po flat over temperature, so the model is compared with them flat
    m = model.Model(kit, root, targets.vcm_fraction, targets.load_pf * 1e-12, targets.ibias_ua * 1e-6, card=False)
    predicted = predict.predict(m, sized, combinations, targets, predict.sigma_of(kit, sized))
    folder = Path(folder)
    cell = folder / "fdota.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.text(sized))

    work = {}
    for combination in combinations:
        place = point_folder(folder, combination)
        sampled = combination.corner == predict.TYPICAL
        for name, text in decks(kit, cell, combination, place, targets.load_pf, sampled).items():
            work[place, name] = text
    printed = run(kit, work, jobs)

    rows = []
    for figures_of, combination in predicted:
        place = point_folder(folder, combination)
        runs = {name: values for (where, name), values in printed.items() if where == place}
        found = measured(runs)
        names = figures(combination)
        sampled, few = {}, {}
        if combination.corner == predict.TYPICAL:
            errors, offsets, trip_points = samples(runs)
            sampled = spreads(errors, offsets, trip_points, targets.sigmas)
            few = spreads(errors[:FEW], offsets[:FEW], trip_points[:FEW], targets.sigmas)
        for name in names:
            value = float(figures_of[name])
            if name in sampled:
                simulated, standard = sampled[name]
                rows.append(Row(combination, name, value, simulated, error(name, value, simulated),
                                standard / abs(simulated), few[name][0]))
            else:
                rows.append(Row(combination, name, value, found[name], error(name, value, found[name])))
        rows.append(Row(combination, DEVICE, figures_of[DEVICE], found[DEVICE], None))
    return rows


def _cell(row, errors_only=False):
    if row.error is None:
        same = half(row.predicted) == half(row.simulated)
        verdict = "same device" if same else "other device"
        return verdict if errors_only else f"{row.predicted}, {row.simulated}, {verdict}"
    text = f"{100 * row.error:+.1f} %" if errors_only else \
        f"{row.predicted:.4g}, {row.simulated:.4g}, {100 * row.error:+.1f} %"
    if row.few is not None:
        text += f" ({FEW} samples: {row.few:.4g}, {100 * error(row.name, row.predicted, row.few):+.1f} %)" \
            if not errors_only else f" ({FEW} samples: {100 * error(row.name, row.predicted, row.few):+.1f} %)"
    return text


def table(rows, errors_only=False):
    """One line a figure, with the prediction, ngspice and the error at each point, or the error alone."""
    points_of = list(dict.fromkeys(row.point for row in rows))
    found = {(row.point, row.name): row for row in rows}
    heading = "error" if errors_only else "predicted, ngspice, error"
    lines = ["| figure | " + " | ".join(f"{point.name}: {heading}" for point in points_of) + " |",
             "|---|" + "---|" * len(points_of)]
    for name in dict.fromkeys(row.name for row in rows):
        cells = [_cell(found[point, name], errors_only) if (point, name) in found else "" for point in points_of]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def largest(rows):
    """The row of the largest relative error."""
    compared = [row for row in rows if row.error is not None]
    if not compared:
        raise SculpinError("no figure was compared")
    return max(compared, key=lambda row: abs(row.error))


def write(kit, root, targets_file, design_file, folder, jobs=None):
    """Compare a sized design with ngspice and write the table to table.md in folder."""
    folder = Path(folder)
    rows = compare(kit, root, folder / "runs", targets_file, design_file, jobs)
    path = folder / "table.md"
    path.write_text(f"<!-- written by 'sculpin proof --kit {kit}' from {design_file} and {targets_file}; the figures over "
                    f"mismatch come from {SAMPLES} samples at {predict.TYPICAL} -->\n" + table(rows))
    return path
