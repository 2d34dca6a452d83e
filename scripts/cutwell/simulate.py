"""Block runs in ngspice"""
import os
import re
import resource
import subprocess
from pathlib import Path

from . import MeasureError

# Lines of an ngspice log that void its results
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector|not available or has zero length|unable to open|^undefined parameter|"
                     r"too (few|many) parameters for subcircuit|unable to find definition", re.I | re.M)


def signoff_files():
    """The corner's header and the cells' netlist that the sign-off command hands to a command bench."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"${name} is not set, so no corner or netlist is known")
        if not Path(value).is_file():
            raise MeasureError(f"${name} names {value}, which is no file")
        found.append(Path(value).resolve())
    return found


def compose(deck, header, netlist, parameters=None, lines=()):
    """A deck with the corner's header and the cells in front of its body, and the given lines and .param lines after it.

    The deck's own includes of the schematics are dropped, so that the netlist's cells (extracted where drawn) are
    simulated, and its other includes are given whole paths, so that the deck runs from any folder."""
    deck = Path(deck)
    text = deck.read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise MeasureError(f"{deck} has no title line")
    body = []
    for line in text[1:]:
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if include and re.search(r"(^|/)circuits/", include[1]):
            continue
        if include and not Path(include[1]).is_absolute():
            other = (deck.parent / include[1]).resolve()
            if not other.is_file():
                raise MeasureError(f"{deck} includes {include[1]}, which is no file")
            line = f'.include "{other}"'
        if line.strip().lower() != ".end":
            body.append(line)
    extra = [*lines, *(f".param {name}={value}" for name, value in (parameters or {}).items())]
    return "\n".join([text[0], f'.include "{header}"', f'.include "{netlist}"', *body, *extra, ".end", ""])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name, header, netlist, parameters=None, lines=()):
    """Run a deck in folder as name.sp; return the log's text. Any ngspice failure raises MeasureError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, parameters, lines))
    log = folder / f"{name}.log"
    print(f"{name}: running {path}", flush=True)
    started = cpu_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    spent = cpu_seconds() - started
    text = log.read_text(errors="replace")
    problem = FAILURE.search(text)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}); see {log}")
    print(f"{name}: done in {spent:.1f} s of CPU", flush=True)
    return text, spent


def printed(text, names):
    """Values that a deck printed as 'name = number', the last of each; MeasureError for one that is missing."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise MeasureError(f"the log prints no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]} is not a number") from None
    return found
