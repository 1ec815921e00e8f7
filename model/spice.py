"""Running the project's decks from a command bench: each deck gets signoff's header (the
corner's models, temperature, seed and vdd) and netlist (the cells, extracted where drawn),
its own includes read in from the project, and a folder of its own."""

import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def inline(path, depth=0):
    """A deck's lines with its .include lines replaced by the included files, recursively;
    paths are the project root's, as signoff reads them."""
    if depth > 8:
        raise ValueError(f"includes nest too deep at {path}")
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle.read().splitlines():
            match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, flags=re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                lines.append(f"* from {match.group(1)}")
                lines.extend(inline(match.group(1), depth + 1))
            else:
                lines.append(line)
    return lines


def assemble(body_lines, title):
    """A run deck: title, signoff's header and netlist, then the body with $ROOT set."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this through signoff")
    text = "\n".join(body_lines).replace("$ROOT", ROOT)
    return f"{title}\n.include {header}\n.include {netlist}\n{text}\n"


def deck_from_file(path):
    """The project's deck at path, ready to run: its title line stays the title."""
    lines = inline(path)
    if not lines:
        raise ValueError(f"{path} is empty")
    return assemble(lines[1:], lines[0])


def start(deck, folder):
    """Start ngspice, one thread, on a deck in its own folder; returns the process."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)


def finish(process, folder):
    """Wait for a run and return its log; a failed run is an error."""
    status = process.wait()
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status} in {folder}")
    for pattern in (r"simulation\(s\) aborted", r"timestep too small", r"doAnalyses: "):
        if re.search(pattern, log, flags=re.MULTILINE | re.IGNORECASE):
            raise RuntimeError(f"ngspice reported a failure ({pattern}) in {folder}/run.log")
    return log
