import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from sculpin import cases

# a stand-in for signoff sim: every row of the configuration's benches at every place, midway inside its bounds
parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("config")
parser.add_argument("benches", nargs="+")
parser.add_argument("--schematic", action="store_true")
parser.add_argument("-D", action="append", default=[])
parser.add_argument("--out")
parser.add_argument("-j")
parser.add_argument("--at", action="append", default=[])
arguments = parser.parse_args()
with open(Path(arguments.out).parent / "commands.txt", "a") as record:
    record.write(" ".join(sys.argv[1:]) + "\n")

rows, _ = cases.spec_rows(Path.cwd(), arguments.config)
cload = dict(one.split("=", 1) for one in arguments.at).get("cload")
folder = Path(arguments.out, "spec")
folder.mkdir(parents=True)
with open(folder / "values.csv", "w", newline="") as handle:
    table = csv.writer(handle)
    table.writerow(cases.COLUMNS)
    for row in rows.values():
        if row.bench not in arguments.benches:
            continue
        value = row.low * 2 if row.high is None else row.high / 2 if row.low is None else (row.low + row.high) / 2
        for corner in row.corners:
            for temp in row.temps:
                for vdd in row.supplies:
                    where = " ".join([corner, *[f"cload={cload}"] * bool(cload), f"temp={temp:g}", f"vdd={vdd:g}"])
                    for sample in range(1, row.samples + 1) or [None]:
                        table.writerow([row.name, where + f" sample {sample}" * bool(sample), value, row.unit, "schematic"])
        print(f"row {row.name}, met on the schematic: {value} {row.unit}")
