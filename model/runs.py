"""ngspice runs of the model's own decks through the corner's header and netlist."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
HEADER_PARAM = r"^\.param {name}=\S+\s*$"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|doAnalyses: ",
                    re.IGNORECASE | re.MULTILINE)
MINUTES = 20


class RunError(RuntimeError):
    pass


def read_numbers(path, error):
    """A file of numbers written by ngspice, as a 2-D array; raises error when it is missing or
    unreadable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as reason:
        raise error(f"{path}: unreadable ({reason})") from None


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def header_text(header, params):
    """The corner's header, with the parameters that it sets (vdd) replaced."""
    if not Path(header).is_file():
        raise RunError(f"{header}: no simulation header")
    text = Path(header).read_text()
    for name, value in params.items():
        pattern = re.compile(HEADER_PARAM.format(name=re.escape(name)), re.MULTILINE)
        if pattern.search(text):
            text = pattern.sub(f".param {name}={value:.6g}", text)
    return text


def deck_setting(line, settings):
    """A .param line with the values of settings in place of the deck's, and the names that
    it set."""
    found = set()
    for name, value in settings.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)",
                             re.IGNORECASE)
        line, count = pattern.subn(f"{name}={value:.6g}", line)
        if count:
            found.add(name)
    return line, found


def compose(deck, header, netlist, params=None, settings=None):
    """A deck as signoff runs it: the header, the listed cells, then the deck, whose includes
    of listed cells are dropped and whose other includes are made absolute. The model's own
    params must not be set by the deck, and its settings must be: they replace the values of
    the deck's .param lines, as signoff's --at does."""
    params = dict(params or {})
    settings = dict(settings or {})
    unset = set(settings)
    deck, netlist = Path(deck), Path(netlist)
    if not deck.is_file():
        raise RunError(f"{deck}: no deck")
    if not netlist.is_file():
        raise RunError(f"{netlist}: no netlist")
    lines = deck.read_text().splitlines()
    if not lines:
        raise RunError(f"{deck}: empty deck")
    head = header_text(header, params)
    listed = subcircuits(netlist.read_text())

    out = [lines[0], head.rstrip(), f".include {netlist.resolve()}"]
    out += [f".param {name}={value:.6g}" for name, value in params.items()
            if not re.search(HEADER_PARAM.format(name=re.escape(name)), head, re.MULTILINE)]
    for line in lines[1:]:
        if line.lstrip().lower().startswith(".param"):
            clash = [name for name in params if re.search(rf"\b{re.escape(name)}\s*=", line)]
            if clash:
                raise RunError(f"{deck}: sets {', '.join(clash)}, which the model sets")
            line, found = deck_setting(line, settings)
            unset -= found
        match = INCLUDE.match(line)
        if match is None:
            out.append(line)
            continue
        path = (deck.parent / match.group(1)).resolve()
        if not path.is_file():
            raise RunError(f"{deck}: included file {match.group(1)} is missing")
        defined = subcircuits(path.read_text())
        if defined and defined <= listed:
            continue
        out.append(f".include {path}")
    if unset:
        raise RunError(f"{deck}: sets no {', '.join(sorted(unset))}, which the model changes")
    return "\n".join(out) + "\n"


def run(deck, folder, header, netlist, outputs, params=None, minutes=MINUTES, settings=None):
    """Run one deck in its own folder and return the folder; any ngspice failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, params, settings))
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}"
        raise RunError(f"{folder}: ngspice failed ({reason}), see run.log")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise RunError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return folder
