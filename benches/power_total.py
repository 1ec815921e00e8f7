import os
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text, name):
    """The one value printed as 'name = number' in a simulator or STA log."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"{name}: expected one line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise ValueError(f"{name}: unreadable line {lines[0]!r}")
    return float(match.group(1))


def total_power(deck_log, sta_log):
    macro = read_figure(deck_log, "macro_uw")
    sequencer = read_figure(sta_log, "sequencer_uw")
    if macro <= 0 or sequencer <= 0:
        raise ValueError(f"power must be positive: macro {macro}, sequencer {sequencer}")
    return sequencer, macro + sequencer


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        deck_log = handle.read()
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "flow/power.tcl"],
                         capture_output=True, text=True)
    if sta.returncode != 0:
        sys.exit(f"sta failed with status {sta.returncode}:\n{sta.stdout}{sta.stderr}")
    sequencer, total = total_power(deck_log, sta.stdout)
    print(f"sequencer_uw = {sequencer:.4g}")
    print(f"total_uw = {total:.4g}")


if __name__ == "__main__":
    main()
