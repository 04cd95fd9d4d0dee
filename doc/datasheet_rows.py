import argparse
import fnmatch
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGS = ("roctan", "core", "comparator")
MODES = {"1": "fast", "0": "low-power"}

# Command benches, whose run folders hold no cell netlist.
COMMAND_RUNS = {"model": "model", "encoder": "RTL", "flow": "encoder flow"}


# CONFIGURATION

def config_rows(name):
    """The spec rows of a configuration and of the files that it includes, with the locked ones marked."""
    rows = []
    for path, locked in config_files(ROOT / "signoff" / f"{name}.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.append(dict(row, locked=locked))
    return sorted(rows, key=lambda row: not row["locked"])


def config_files(path):
    """The configuration first, then what it includes, in order."""
    data = tomllib.loads(path.read_text())
    files = [(path, path.name.endswith(".limits.toml"))]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        files += config_files(ROOT / include)
    return files


def pending_keys():
    keys = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config}:spec:{row}", key) or fnmatch.fnmatchcase(f"{config}:spec:{row}/*", key)
               for key in keys)


# REPORT

def spec_items(report):
    check = report.get("checks", {}).get("spec")
    if check is None:
        raise ValueError("the report holds no spec check")
    return {item["name"]: item for item in check["items"]}


def worst_and_where(text):
    """Worst value and its point from an item's text, 'VALUE UNIT (LIMITS) at POINT; ...'."""
    match = re.match(r"^(?P<value>\S+)[^(]*\([^)]*\) at (?P<where>[^;]*)", text)
    if not match:
        return "", ""
    return match.group("value"), match.group("where")


def describe_point(where):
    """Corner, mode and sample of a point such as 'ss_cold bridge_mv=20.0 fast=0.0 sample 3'."""
    words = where.replace(",", " ").split()
    if not words:
        return ""
    parts = [words[0]]
    mode = re.search(r"\bfast=([01])(?:\.0)?\b", where)
    if mode:
        parts.append(MODES[mode.group(1)])
    others = [word for word in words[1:] if "=" in word and not word.startswith(("fast=", "rotation_hz=", "bridge_mv="))]
    parts += [word.replace("=", " ") for word in others]
    sample = re.search(r"\bsample (\d+)", where)
    if sample:
        parts.append(f"sample {sample.group(1)}")
    statistic = re.search(r", (\w+ of \d+ samples)", where)
    if statistic:
        parts.append(statistic.group(1))
    return ", ".join(parts)


def run_kind(folder, figure):
    """What a row's runs simulate, from the netlists of their run folders."""
    bench, _, quantity = figure.partition(".")
    if bench in COMMAND_RUNS:
        return COMMAND_RUNS[bench]
    netlists = list((folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return bench
    extracted = any(re.search(r"^\* \w+, extracted", cells.read_text(errors="replace"), re.MULTILINE)
                    for cells in netlists)
    kind = "extracted" if extracted else "schematic"
    if quantity.startswith("model_"):
        kind = f"model against {kind}"
    return f"{bench}, {kind}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


def status_text(item, pending, stretch):
    if item is None:
        word = "not run"
    elif item["status"] == "pass":
        word = "met"
    elif pending:
        word = "open"
    elif item["status"] == "error":
        word = "no value"
    else:
        word = "missed"
    return word + " (stretch)" * stretch


def rows_table(report_paths):
    keys = pending_keys()
    lines = ["| row | limit | worst | at | run | status |", "|---|---|---|---|---|---|"]
    for path in report_paths:
        report = json.loads(path.read_text())
        config = report["name"]
        items = spec_items(report)
        for row in config_rows(config):
            name = row["name"]
            item = items.get(name) or items.get(f"{name}/schematic")
            value, where = worst_and_where(item["text"]) if item else ("", "")
            label = name if row["locked"] else f"{name} (own)"
            if config != "roctan":
                label = f"{config}: {label}"
            worst = f"{value} {row.get('unit', '')}".strip() if value else ""
            status = status_text(item, is_pending(config, name, keys), row.get("stretch", False))
            lines.append(f"| {label} | {limit_text(row)} | {worst} | {describe_point(where)} "
                         f"| {run_kind(path.parent, row['figure'])} | {status} |")
    return lines


# SUPPLY CURRENT

def supply_table(folders):
    """Mean supply current of every rotate run under the folders, by corner and mode."""
    corners = corner_names()
    found = {}
    for folder in folders:
        for log in sorted(pathlib.Path(folder).glob("spec/rotate/*/run.log")):
            value = [printed(log.parent, name, "post.log") for name in ("idd_ua", "idd_encoder_ua")]
            value.append(printed(log.parent, "idd_analog_ua"))
            clock = (log.parent / "clock.txt").read_text().strip() if (log.parent / "clock.txt").exists() else None
            deck = (log.parent / "run.sp").read_text(errors="replace") if (log.parent / "run.sp").exists() else ""
            corner = corner_of(log.parent.name, corners)
            point = {name: re.search(rf"^\.param {name}=([-+0-9.eE]+)", deck, re.MULTILINE)
                     for name in ("fast", "rotation_hz", "bridge_mv")}
            if None in value or clock is None or corner is None or None in point.values():
                raise ValueError(f"{log.parent}: no supply current, corner or operating point")
            fast = str(int(float(point["fast"].group(1))))
            key = (corner, MODES[fast], float(point["rotation_hz"].group(1)), float(point["bridge_mv"].group(1)))
            found[key] = (float(clock) / 1e6, *value)
    if not found:
        raise ValueError("no rotate run under " + " ".join(map(str, folders)))
    lines = ["| corner | mode | rotation (Hz) | bridge (mV peak) | clock (MHz) | converter (uA) | encoder (uA) | analog (uA) |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, mode, rate, amplitude), (clock, total, encoder, analog) in sorted(found.items()):
        lines.append(f"| {corner} | {mode} | {rate:g} | {amplitude:g} | {clock:g} | {total:.1f} | {encoder:.2f} | {analog:.1f} |")
    return lines


# RUN FOLDERS

def corner_names():
    """The corners of the specification, longest name first, so that a prefix match finds the right one."""
    limits = tomllib.loads((ROOT / "signoff" / "roctan.limits.toml").read_text())
    return sorted((corner["name"] for corner in limits["corner"]), key=len, reverse=True)


def corner_of(name, corners):
    """The corner that a run folder's name begins with, or None."""
    return next((corner for corner in corners if name == corner or name.startswith(corner + "_")), None)


def printed(folder, name, log_name="run.log"):
    """The last value printed under name in a run's log (or its post script's), or None."""
    log = folder / log_name
    if not log.exists():
        return None
    values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    return float(values[-1]) if values else None


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_rows.py")
    parser.add_argument("reports", nargs="*", type=pathlib.Path,
                        help="report.json files (default: build/signoff/NAME/report.json of each configuration)")
    parser.add_argument("--supply", nargs="+", metavar="FOLDER",
                        help="print the supply current of the rotate runs under these --out folders instead")
    args = parser.parse_args()
    try:
        if args.supply:
            lines = supply_table(args.supply)
        else:
            reports = args.reports or [ROOT / "build" / "signoff" / name / "report.json" for name in CONFIGS]
            lines = rows_table(reports)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_rows: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
