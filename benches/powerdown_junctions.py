"""The powerdown deck again, with the kit cells given junction areas and perimeters.

signoff simulates the kit's standard cells from their own netlists, which have none, so the
deck's figure holds no junction leakage in the sequencer. This reruns the same deck in the
same folder with a copy of those cells that has it, and prints junctions_current_ua.

powerdown_junctions.py --corners ff_hot reruns at those corners only, the corners of the rows
that judge the figure: junction leakage grows about tenfold every 30 C, so the rerun bears on
the hot corner alone (0.864 against 0.874 uA without junctions at ff_hot, signoff sim
signoff/bhasar.toml powerdown --corner ff_hot at 65f5bc6). Elsewhere it says that it did not
rerun and prints no figure."""

import importlib.util
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model.measure import read_figures  # noqa: E402
from model.spice import check_log  # noqa: E402


def cells_to_spice():
    spec = importlib.util.spec_from_file_location("cells_to_spice", os.path.join(ROOT, "flow", "cells_to_spice.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    corners = None
    if sys.argv[1:2] == ["--corners"] and len(sys.argv) == 3:
        corners = sys.argv[2].split(",")
    elif len(sys.argv) != 1:
        sys.exit("usage: powerdown_junctions.py [--corners NAME,NAME]")
    corner = os.environ["SIGNOFF_CORNER"]
    if corners is not None and corner not in corners:
        print(f"no junction rerun at {corner}: its rows hold at {', '.join(corners)}")
        return
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    if len(re.findall(r"^\.include cells\.spice$", deck, flags=re.MULTILINE)) != 1:
        sys.exit("run.sp does not include cells.spice once")
    cells_to_spice().write_junctions(os.path.join(folder, "cells.spice"),
                                     os.path.join(folder, "cells_junctions.spice"), 0.29)
    deck = re.sub(r"^\.include cells\.spice$", ".include cells_junctions.spice", deck, flags=re.MULTILINE)
    with open(os.path.join(folder, "junctions.sp"), "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", "junctions.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "junctions.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        sys.exit(f"ngspice exited with {run.returncode} on junctions.sp")
    check_log(log, "junctions.log")
    current = read_figures(log, ["current_ua"])["current_ua"]
    print(f"junctions_current_ua = {current:.4g}")


if __name__ == "__main__":
    main()
