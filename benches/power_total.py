import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import read_figures  # noqa: E402

def total_power(deck_log, sta_log):
    macro = read_figures(deck_log, ["macro_uw"])["macro_uw"]
    sequencer = read_figures(sta_log, ["sequencer_uw"])["sequencer_uw"]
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
