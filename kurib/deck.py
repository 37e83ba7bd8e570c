"""Decks for the command benches: the sign-off header and cells, the top level and the bench fixture."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!", re.I | re.M)


class DeckError(RuntimeError):
    pass


def signoff_inputs():
    """The header and cell netlist that sign-off hands a command bench, and its run folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"no file at {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def middle_on(header):
    """The mode of a run from its header: True where MID is high (mid_on = 1), False where low.

    signoff puts the mode's include (benches/mode_*.spice) in the header, and that file sets the
    parameter mid_on that benches/host.spice puts on MID.
    """
    header = Path(header)
    if not header.is_file():
        raise DeckError(f"no header at {header}")
    texts = [header.read_text()]
    for match in re.finditer(r"^\s*\.include\s+(\S+)", texts[0], re.I | re.M):
        target = Path(match[1].strip("'\""))
        if not target.is_absolute():
            target = header.parent / target
        if target.is_file() and target.stat().st_size < 100_000:
            texts.append(target.read_text())
    found = [m for text in texts for m in re.findall(r"^\s*\.param\s+mid_on\s*=\s*(\S+)", text, re.I | re.M)]
    if len(found) != 1:
        raise DeckError(f"{len(found)} lines of {header} and its includes set mid_on, not one")
    if found[0] not in ("0", "1"):
        raise DeckError(f"mid_on = {found[0]} is neither 0 nor 1")
    return found[0] == "1"


def compose(title, header, netlist, top, body):
    """A whole deck: title, corner header, cells, top level, fixture and the bench's own lines.

    top is None where the cell netlist is the top level itself (the flat extracted macro).
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [] if top is None else [f".include {top}"]
    lines += [f".include {ROOT / 'benches' / 'host.spice'}"]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


def run(folder, name, text, minutes=20):
    """Run a deck in batch mode and return its log; any ngspice error raises."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise DeckError(f"{deck} ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        line = found.group(0) if found else f"exit {done.returncode}"
        raise DeckError(f"ngspice failed on {deck}: {line.strip()}")
    return log


def figure(log, name):
    """One 'name = value' line of a log, as a number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise DeckError(f"{len(found)} lines give {name}, not one")
    try:
        return float(found[0])
    except ValueError as error:
        raise DeckError(f"{name} = {found[0]} is not a number") from error


def entry(main, name):
    """Run a bench script's main; a failed measurement prints its reason and exits non-zero."""
    try:
        sys.exit(main())
    except (ValueError, KeyError, RuntimeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
