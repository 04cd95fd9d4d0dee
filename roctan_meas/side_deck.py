"""Decks that a post script runs beside a bench's run, at the run's corner and supply."""

import pathlib
import re
import subprocess

from roctan_meas.transitions import RecordError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def header(run_deck, folder, cells=True):
    """The run's header up to its cell netlist, with the nominal libraries of the same corner."""
    lines = []
    for line in open(run_deck):
        if line.lower().startswith(".lib"):
            line = re.sub(r"_mismatch\b", "", line)
        if line.lower().startswith(".option"):
            line = re.sub(r"\bseed=\S+\s*", "", line)
        if line.strip().lower() == ".include cells.spice":
            if cells:
                lines.append(f".include {pathlib.Path(folder).resolve() / 'cells.spice'}\n")
            return lines
        lines.append(line)
    raise RecordError(f"{run_deck}: no cell netlist included")


def kit_folder(lines):
    """The kit's folder, from the header's model libraries (KIT/libs.tech/ngspice/models/LIB)."""
    for line in lines:
        if line.lower().startswith(".lib"):
            return pathlib.Path(line.split()[1]).parents[3]
    raise RecordError("no model library in the header")


def osdi_lines(lines):
    """osdi lines for the kit of the header's model libraries."""
    compiled = sorted((kit_folder(lines) / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not compiled:
        raise RecordError("no compiled device models found next to the header's libraries")
    return [f"osdi {path}\n" for path in compiled]


def run(folder, name, deck, extra, cells=True):
    """Run the deck's body behind the run's header and the extra lines, in folder/name, with
    $ROOT standing for the project's folder. Returns the work folder and ngspice's output."""
    lines = header(pathlib.Path(folder) / "run.sp", folder, cells)
    body = [line.replace("$ROOT", str(ROOT)) for line in open(deck).readlines()[1:]]
    return _execute(folder, name, lines + list(extra) + body)


def run_netlist(folder, name, control_deck, extra):
    """Run the run's own netlist, with the extra lines after it, under the control section of
    control_deck in place of its own, in folder/name. The parameters that the run sets after its
    control section stay last. Returns the work folder and ngspice's output."""
    return _execute(folder, name, netlist_deck(folder, control_deck, extra))


def netlist_deck(folder, control_deck, extra):
    """The lines of the deck that run_netlist runs."""
    run_deck = pathlib.Path(folder) / "run.sp"
    cells = header(run_deck, folder)[-1]
    text = open(run_deck).read()
    start, end = _control_section(text, run_deck)
    netlist = [cells if line.strip().lower() == ".include cells.spice" else line
               for line in text[:start].splitlines(keepends=True)]
    control = open(control_deck).read()
    begin, finish = _control_section(control, control_deck)
    body = control[begin:finish].replace("$ROOT", str(ROOT))
    return netlist + list(extra) + [body, text[end:]]


def _control_section(text, path):
    """Where the control section of a deck's text starts and where the line after .endc starts."""
    start, end = text.find("\n.control\n"), text.find("\n.endc\n")
    if start < 0 or end < start:
        raise RecordError(f"{path}: no control section")
    return start + 1, end + len("\n.endc\n")


def _execute(folder, name, deck_lines):
    """Write the deck into folder/name with the osdi lines of its model libraries and run it."""
    work = pathlib.Path(folder) / name
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text("".join(["set num_threads=1\n", "set norefvalue\n"] + osdi_lines(deck_lines)))
    (work / "run.sp").write_text("".join(deck_lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        raise RecordError(f"the {name} run failed, see {work / 'run.log'}")
    return work, output


def printed(output, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    try:
        return float(found[-1])
    except (IndexError, ValueError) as error:
        raise RecordError(f"no value of {name} printed") from error
