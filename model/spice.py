"""Running the project's decks from a command bench: each deck gets signoff's header (the
corner's models, temperature, seed and vdd) and netlist (the cells, extracted where drawn),
its own includes read in from the project, and a folder of its own."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# the lines that void a run, as signoff reads a deck's log, and a failed measure
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
                   r"doAnalyses: ", flags=re.IGNORECASE)
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)",
                            flags=re.IGNORECASE)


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


def assemble(body_lines, title, netlist=None):
    """A run deck: title, signoff's header and netlist (or a netlist of the bench's own), then
    the body with $ROOT set."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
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
    try:
        check_log(log, f"{folder}/run.log")
    except ValueError as error:
        raise RuntimeError(str(error)) from error
    return log


def check_log(log, where="the log"):
    """Raise ValueError on the first line of a log that voids its run or reports a failed
    measure: ngspice goes on after either."""
    for line in log.splitlines():
        if ERROR.search(line) or FAILED_MEASURE.match(line):
            raise ValueError(f"ngspice reported a failure in {where}: {line.strip()!r}")


def failed_measures(log):
    """The names of the measures that failed in a log."""
    return [match.group(1) or match.group(2) for match in map(FAILED_MEASURE.match, log.splitlines()) if match]


def run_decks(decks, folder, jobs=None):
    """Run decks (name: text) in folder/name, at most jobs at a time (by default NGSPICE_JOBS
    from the environment, else all at once), and return their logs by name; once all have
    ended, any failure is an error."""
    if jobs is None and os.environ.get("NGSPICE_JOBS"):
        jobs = int(os.environ["NGSPICE_JOBS"])
    def run(name):
        where = os.path.join(folder, name)
        return finish(start(decks[name], where), where)

    logs, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs or len(decks)) as pool:
        futures = {name: pool.submit(run, name) for name in decks}
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except (OSError, RuntimeError) as error:
                failures.append(str(error))
    if failures:
        raise RuntimeError("; ".join(failures))
    return logs
