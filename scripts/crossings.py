#!/usr/bin/env python3
# Crossing runs

import argparse
import csv
import datetime
import json
import os
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build") / "crossings"
SIGNOFF_OUT = Path("build") / "signoff"
TABLE = Path("doc") / "crossings.md"
RUN_FILE = "run.json"

# Corners where the specification's ranges cross. The first two move the passives with the transistors,
# the last two set them against the transistors at the supply and temperature of the signed-off corner
# whose transistors they share.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high",
     "about": "slow and cold"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "about": "fast and hot at low supply"},
    {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low",
     "about": "slow transistors, low passives (ss_hot's supply and temperature)"},
    {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high",
     "about": "fast transistors, high passives (ff_cold's supply and temperature)"},
]
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# Each block's shortest bench, by configuration
SOURCES = [
    {"config": "signoff/stage.toml", "label": "stage", "benches": ["stage"], "kind": "models"},
    {"config": "signoff/pll.toml", "label": "pll", "benches": ["osc", "div", "bbpd", "bias", "kick"]},
]
BLOCKS = {"stage": "ring stage, five extracted with the header",
          "osc": "oscillator with header",
          "div": "divider and output buffer",
          "bbpd": "detector",
          "bias": "bias",
          "kick": "kick cell"}
NOT_RUN = [
    ("model", "the loop model is fitted to the block benches and is no block's bench"),
    ("loop", "the closed loop is no block's bench"),
    ("logic", "the logic takes no transistor corner"),
]
LOCKED_KEYS = ("kind", "kit", "models")

# Kind analog refuses a configuration without a typical corner and two extremes of process, so the drawn
# stage is run at one crossing at a time under kind models, which extracts the same layout
STAGE_NO_LIBERTY = "the drawn stage is judged by its own ring bench at one crossing corner, and has no Liberty view"
COPIED_KEYS = ("library", "cell", "spice")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(Exception):
    pass


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# TOML writer for the few types a configuration holds
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def toml_table(lines, header, table):
    lines.append(header)
    for key, value in table.items():
        lines.append(f"{key} = {toml_value(value)}")
    lines.append("")


def dump_toml(document):
    lines = []
    for key, value in document.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and not all(isinstance(v, dict) for v in value)):
            lines.append(f"{key} = {toml_value(value)}")
    lines.append("")
    for key, value in document.items():
        if isinstance(value, dict):
            toml_table(lines, f"[{key}]", value)
        elif isinstance(value, list) and value and all(isinstance(v, dict) for v in value):
            for item in value:
                toml_table(lines, f"[[{key}]]", item)
    return "\n".join(lines)


def config_name(label, crossing):
    return f"crossing_{label}_{crossing}"


def split_rows(rows, benches):
    """Rows of the chosen benches, and those left out with the reason."""
    kept, left_out = [], []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        if "samples" in row:
            left_out.append((row["name"], "a mismatch row, and the crossings run without mismatch samples"))
        elif "corners" in row:
            left_out.append((row["name"], "held to the corners " + ", ".join(row["corners"]) + " alone"))
        else:
            kept.append(row)
    return kept, left_out


def make_configs(root, out):
    """Write one configuration per source and crossing, and return what each holds."""
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for source in SOURCES:
        config = load_toml(root / source["config"])
        limits = load_toml(root / config["include"])
        base = {key: limits[key] for key in LOCKED_KEYS if key in limits}
        if source.get("kind", base["kind"]) != base["kind"]:
            base["kind"] = source["kind"]
            base["models"] = {"no_liberty": STAGE_NO_LIBERTY}
        base.update({key: config[key] for key in COPIED_KEYS if key in config})
        benches = [bench for bench in config["bench"] if bench["name"] in source["benches"]]
        missing = set(source["benches"]) - {bench["name"] for bench in benches}
        if missing:
            raise CrossingError(f"{source['config']} has no bench " + ", ".join(sorted(missing)))
        rows, left_out = split_rows(limits.get("spec", []) + config.get("spec", []), source["benches"])
        for crossing in CROSSINGS:
            name = config_name(source["label"], crossing["name"])
            document = dict(base)
            document["name"] = name
            document["corner"] = [{key: crossing[key] for key in CORNER_KEYS}]
            document["bench"] = benches
            document["spec"] = rows
            path = out / f"{name}.toml"
            header = (f"# Crossing corner {crossing['name']}: generated by scripts/crossings.py from "
                      f"{source['config']} and {config['include']}\n")
            path.write_text(header + dump_toml(document))
            shown = path.relative_to(root) if path.is_relative_to(root) else path
            written.append({"name": name, "path": str(shown), "source": source["config"],
                            "crossing": crossing["name"], "benches": source["benches"],
                            "rows": [{"name": row["name"], "about": row.get("about", row["name"]),
                                      "bench": row["figure"].split(".")[0]} for row in rows],
                            "left_out": left_out})
    return written


def git(root, *args):
    return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=True).stdout.strip()


def run_configs(root, configs, out):
    """Run the spec group of every configuration and keep the run's record."""
    record = {"commit": git(root, "rev-parse", "--short", "HEAD"),
              "dirty": bool(git(root, "status", "--porcelain", "--untracked-files=no")),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "configs": []}
    for config in configs:
        print(f"crossings: signoff run {config['path']} --only spec", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        result = subprocess.run(["signoff", "run", config["path"], "--only", "spec"], cwd=root)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        entry = dict(config, exit=result.returncode, cpu_minutes=round(cpu / 60, 1),
                     wall_minutes=round((time.monotonic() - start) / 60, 1))
        record["configs"].append(entry)
        print(f"crossings: {config['name']} exit {result.returncode}, {entry['cpu_minutes']} CPU minutes", flush=True)
        (root / out / RUN_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return record


# Reading signoff's own output
def read_table(path):
    """Rows of signoff's spec/table.md, keyed by the text of their Row column."""
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingError(f"{path}: unexpected header {header}")
    rows = {}
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingError(f"{path}: unparsed line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}: {len(cells)} cells in {line!r}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def read_values(path):
    """Netlists that each row was measured on, from signoff's spec/values.csv."""
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    netlists = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise CrossingError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            if not line["row"] or not line["netlist"] or None in line.values():
                raise CrossingError(f"{path}: incomplete line {line}")
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    return netlists


def read_cells(path, bench):
    """Cells of one bench's netlist, and those that signoff extracted from their layout."""
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != f"* The cells of bench {bench}":
        raise CrossingError(f"{path}: no cell list for bench {bench}")

    # Each cell's file follows a line that names the cell and says how it was made
    cells, extracted = [], set()
    defined = {line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    for number, line in enumerate(lines[1:-1], start=1):
        if not (line.startswith("* ") and lines[number + 1].lower().startswith(".subckt")):
            continue
        name, _, how = line[2:].strip().partition(", ")
        if name not in defined or how not in ("", "extracted by Magic"):
            raise CrossingError(f"{path}: unparsed cell line {line!r}")
        cells.append(name)
        if how:
            extracted.add(name)
    if not cells:
        raise CrossingError(f"{path}: empty cell list")
    return cells, extracted


def source_text(cells, extracted):
    if not extracted:
        return "schematic"
    text = ", ".join(sorted(extracted)) + " extracted"
    return text if set(cells) == extracted else text + ", the rest schematic"


def read_report(path):
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        if not all(isinstance(item.get("status"), str) and isinstance(item.get("text"), str)
                   for item in items.values()):
            raise CrossingError(f"{path}: an item without status or text")
        return {"version": report["version"], "verdict": report["verdict"], "items": items,
                "notes": list(spec.get("notes", []))}
    except (ValueError, KeyError, TypeError) as error:
        raise CrossingError(f"{path}: unreadable report ({error!r})") from error


def read_run(folder, rows):
    """Each row's limit, figure, status, netlists and source in one configuration's output."""
    table = read_table(folder / "spec" / "table.md")
    netlists = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    if set(report["items"]) != {row["name"] for row in rows}:
        raise CrossingError(f"{folder}: the report's rows {sorted(report['items'])} are not the configured ones")
    results, sources = {}, {}
    for row in rows:
        if row["bench"] not in sources:
            # Take the bench's one corner folder, since each configuration holds one crossing
            found = sorted((folder / "spec" / row["bench"]).glob("*/cells.spice"))
            if len(found) != 1:
                raise CrossingError(f"{folder}: {len(found)} cell lists for bench {row['bench']}, not one")
            cells = read_cells(found[0], row["bench"])
            sources[row["bench"]] = source_text(*cells)
        line = table.get(row.get("about", row["name"]))
        if line is None:
            raise CrossingError(f"{folder}: row {row['name']} is not in the spec table")
        item = report["items"][row["name"]]
        if item["status"] not in ("pass", "fail", "error"):
            raise CrossingError(f"{folder}: row {row['name']} has status {item['status']!r}")
        results[row["name"]] = {"limit": line["Limit"], "worst": line["Worst"], "unit": line["Unit"],
                                "status": line["Status"], "item": item,
                                "netlists": netlists.get(row["name"], set()), "source": sources[row["bench"]]}
    return results, report


# Writing the document
def cell_text(result):
    if result["item"]["status"] == "error" or not result["worst"]:
        return result["status"] or "not measured"
    unit = f" {result['unit']}" if result["unit"] else ""
    return f"{result['worst']}{unit}, {result['status']}"


def crossing_table():
    lines = ["| Crossing | Process | Supply | Temperature | Resistors | Capacitors | Case |",
             "|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:.2f} V | "
                     f"{crossing['temp']} C | {crossing['res']} | {crossing['cap']} | {crossing['about']} |")
    return lines


def render(record, signoff_out):
    runs = {config["name"]: read_run(signoff_out / config["name"], config["rows"]) for config in record["configs"]}
    if not runs:
        raise CrossingError("the run record holds no configuration")
    versions = sorted({report["version"] for _, report in runs.values()})
    cpu = sum(config["cpu_minutes"] for config in record["configs"])
    commit = record["commit"] + (" with uncommitted changes" if record["dirty"] else "")
    names = [crossing["name"] for crossing in CROSSINGS]

    # Design and corners
    lines = ["# Crossing runs", "",
             "<!-- Generated by scripts/crossings.py (make crossings) from signoff's own output; do not edit. -->", "",
             "Each block's shortest testbench is run once at the corners where the specification's ranges of "
             "process, supply, temperature and passives cross, outside CI. The signed-off corners move the "
             "passives with the transistors, and so do the first two crossings. The last two set the passives "
             "against the transistors at the supply and temperature of the signed-off corner whose transistors "
             "they share.", ""]
    lines += crossing_table()

    # Results by block and row
    lines += ["", "## Results", "",
              "Each cell gives signoff's figure and status at that crossing. The Source column names the "
              "cells that signoff extracted from their layout for the bench (vmc_stage from "
              "build/gds/vmc_stage.gds), as the cell list that it writes for each bench gives them. Every "
              "other cell is simulated from its SPICE netlist. The Netlist column holds the word that signoff "
              "writes in its values file: `schematic` where some cell of the bench has no layout, and "
              "`configured` where every cell is simulated as configured.", "",
              "| Block | Bench | Row | Limit | Source | Netlist | " + " | ".join(names) + " |",
              "|---|---|---|---|---|---|" + "---|" * len(names)]
    failures, notes = [], []
    for source in SOURCES:
        configs = [config for config in record["configs"] if config["source"] == source["config"]]
        if not configs:
            continue
        by_crossing = {config["crossing"]: runs[config["name"]] for config in configs}
        for row in configs[0]["rows"]:
            cells, netlists, sources, limit = [], set(), [], ""
            for crossing in names:
                if crossing not in by_crossing:
                    cells.append("not run")
                    continue
                results, _ = by_crossing[crossing]
                if row["name"] not in results:
                    raise CrossingError(f"row {row['name']} is missing at {crossing}")
                result = results[row["name"]]
                limit = limit or result["limit"]
                netlists |= result["netlists"]
                if result["source"] not in sources:
                    sources.append(result["source"])
                cells.append(cell_text(result))
                if result["item"]["status"] != "pass":
                    failures.append(f"`{row['name']}` at {crossing} ({result['item']['status']}): "
                                    f"{result['item']['text']}")
            lines.append(f"| {BLOCKS[row['bench']]} | `{row['bench']}` | `{row['name']}` | {limit} | "
                         f"{'; '.join(sources)} | {', '.join(sorted(netlists)) or 'none'} | "
                         + " | ".join(cells) + " |")
        for _, report in by_crossing.values():
            notes += [note for note in report["notes"] if note not in notes]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["Every row was met at every crossing."]

    # Run and what it left out
    lines += ["", "## Run", "",
              f"The run was made on commit {commit} on {record['date']} with signoff {', '.join(versions)}, "
              f"in {cpu:.1f} CPU minutes. For each crossing, `make crossings` writes configurations under "
              f"build/crossings/ with the benches and rows of the signed-off configurations, and runs "
              f"`signoff run CONFIG --only spec` on each. Only the spec group runs, so the verdict is PARTIAL "
              f"where every row was met. The lock, DRC, LVS and fault checks are left to the signed-off "
              f"configurations. The ring stage runs under kind models here, because kind analog needs a "
              f"typical corner and two extremes of process in every configuration.", "",
              "| Configuration | Benches | Verdict | CPU minutes |", "|---|---|---|---|"]
    for config in record["configs"]:
        report = runs[config["name"]][1]
        lines.append(f"| {config['name']} | {', '.join(config['benches'])} | {report['verdict']} "
                     f"(exit {config['exit']}) | {config['cpu_minutes']} |")
    left_out = {}
    for config in record["configs"]:
        for name, reason in config["left_out"]:
            left_out.setdefault(name, reason)
    lines += ["", "These rows of the same benches are not run:", ""]
    lines += [f"- `{name}`: {reason}" for name, reason in left_out.items()] or ["- none"]
    lines += ["", "These benches are not blocks' benches and are not run at the crossings:", ""]
    lines += [f"- `{name}`: {reason}" for name, reason in NOT_RUN]
    lines += ["", "## Notes from signoff", ""]
    lines += [f"- {note}" for note in notes] or ["- none"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings")
    parser.add_argument("step", choices=["configure", "run", "table"])
    parser.add_argument("--record", default=str(OUT / RUN_FILE), help="run record that the table reads")
    parser.add_argument("--signoff-out", default=str(SIGNOFF_OUT))
    parser.add_argument("--output", default=str(TABLE))
    args = parser.parse_args()
    os.chdir(ROOT)

    # Generate the configurations and run them
    if args.step in ("configure", "run"):
        configs = make_configs(ROOT, ROOT / OUT)
        print(f"crossings: wrote {len(configs)} configurations under {OUT}", flush=True)
    if args.step == "configure":
        return 0
    if args.step == "run":
        record = run_configs(ROOT, configs, OUT)
    else:
        record = json.loads(Path(args.record).read_text())

    # Write the table from signoff's output
    try:
        text = render(record, Path(args.signoff_out))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"crossings: wrote {args.output}", flush=True)

    # Fail on any miss, after the table holds it
    failed = [config["name"] for config in record["configs"] if config["exit"] != 0]
    if failed:
        print("crossings: signoff failed in " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
