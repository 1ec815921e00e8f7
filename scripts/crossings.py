import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
CORNERS = ["ss_cold", "ff_hot_low_supply", "ss_cold_low_passives", "ff_hot_high_passives"]
BENCHES = ["decision", "noise", "stress", "switch_settling", "driver_settling", "conversion"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILED = re.compile(r"\bfailed\b|\bno value\b|\berror\b", re.IGNORECASE)


def corner_words(config):
    corners = {c["name"]: c for c in tomllib.loads(Path("signoff/bhasar.limits.toml").read_text())["corner"]}
    corners.update({c["name"]: c for c in config.get("corner", [])})
    return {name: f"{c['process']}, {c['vdd']} V, {c['temp']} C, passives {c.get('res', 'typical')}"
            for name, c in corners.items()}


# a missing deck or a failed run is a failure, never a skip
def run_bench(bench, deck, corners, out, jobs):
    if deck is None or not Path(deck).is_file():
        return {corner: (f"missing {deck or 'bench ' + bench}", {}) for corner in corners}, []
    folder = out / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{bench}.log").write_text(result.stdout + result.stderr)
    said = result.stdout + result.stderr
    results = {}
    for corner in corners:
        # a row with at = {temp = ...} runs in CORNER_temp_N
        logs = sorted((folder / "spec" / bench).glob(f"{corner}*/run.log"))
        logs = [log for log in logs if log.parent.name == corner or log.parent.name.startswith(corner + "_temp")]
        figures = {}
        for log in logs:
            # the deck's first line says where it ran, an at = {temp = ...} included
            conditions = (log.parent / "run.sp").read_text().splitlines()[0]
            figures["run at"] = conditions.removeprefix("* run at ")
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = match.group(2)
        named = re.compile(rf"(?<!\w){re.escape(corner)}(?!\w)")
        failed = [line for line in said.splitlines() if named.search(line) and FAILED.search(line)]
        if not logs:
            status = "no run"
        elif failed or not figures:
            status = "failed"
        else:
            status = "ok"
        results[corner] = (status, figures)
    if result.returncode != 0 and all(s == "ok" for s, _ in results.values()):
        results = {corner: ("failed", figures) for corner, (_, figures) in results.items()}
    rows = [line for line in said.splitlines() if line.startswith("row ")]
    return results, rows


def table(bench, corners, results):
    names = []
    for corner in corners:
        for name in results[corner][1]:
            if name not in names:
                names.append(name)
    rows = [["status"] + [results[c][0] for c in corners]]
    rows += [[name] + [results[c][1].get(name, "-") for c in corners] for name in names]
    return rows


def text_table(header, rows):
    widths = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    line = lambda r: "  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip()
    return "\n".join([line(header), line(["-" * w for w in widths])] + [line(r) for r in rows])


def rst_table(title, header, rows):
    lines = [f".. csv-table:: {title}", "   :header: " + ", ".join(header), ""]
    lines += ["   " + ", ".join(f'"{cell}"' for cell in r) for r in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="each block's shortest benches at the crossing corners")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", type=int, default=2, dest="jobs")
    args = parser.parse_args()
    corners = args.corners.split(",")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    config = tomllib.loads(CONFIG.read_text())
    decks = {b["name"]: b.get("deck") for b in config.get("bench", [])}
    words = corner_words(config)
    header = ["figure"] + corners
    failures = 0
    missed = 0
    body = ["Corners:", ""]
    body += [f"- {c}: {words.get(c, 'not in ' + str(CONFIG))}" for c in corners]
    body.append("")
    for bench in args.benches.split(","):
        results, verdicts = run_bench(bench, decks.get(bench), corners, out, args.jobs)
        failures += sum(status != "ok" for status, _ in results.values())
        rows = table(bench, corners, results)
        print(f"\n{bench}\n{text_table(header, rows)}", *verdicts, sep="\n", flush=True)
        body.append(rst_table(bench, header, rows))
        missed += sum("missed" in line for line in verdicts)
        if verdicts:
            body += [f"- {line}" for line in verdicts] + [""]
    (out / "crossings.rst").write_text("\n".join(body))
    print(f"\n{failures} failed or missing runs, {missed} rows missed; "
          f"body of doc/crossings.rst in {out}/crossings.rst")
    return 1 if failures or missed else 0


if __name__ == "__main__":
    sys.exit(main())
