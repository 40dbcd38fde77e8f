# ------------------------------------------------------------------------------
# run_generate.py    recorded runs for the effort and fit tests
# ------------------------------------------------------------------------------
# Run from the project root after a sweep of each corner to rewrite
# run_nominal (the six cells), run_low_vdd and run_hot (dfxtp_1), each with the
# corner's tau.json:
#     .venv/bin/python tests/cases/run_generate.py SWEEP_ROOT
# Each file is the sweep's data file under SWEEP_ROOT/build/data/extracted/CORNER,
# without its constraint tables and with the record cut to the keys below, so
# that its checksum is not read; "generated" names this script and the run.
import json
import sys
from pathlib import Path

from cornereffort import cells

FOLDER = Path(__file__).parent
CELLS = {"nominal": cells.DEFAULT_CELLS, "low_vdd": ("dfxtp_1",), "hot": ("dfxtp_1",)}
RECORD_KEYS = ("mode", "corner", "kit_file", "netlist", "netlist_hash", "decks", "run", "cell")


def case(path):
    data = json.loads(Path(path).read_text())
    data.pop("checks", None)
    data["record"] = {key: data["record"][key] for key in RECORD_KEYS}
    data["generated"] = f"tests/cases/run_generate.py from run {data['record']['run']}"
    return data


def main(root):
    for corner, shorts in CELLS.items():
        source = Path(root) / "build" / "data" / "extracted" / corner
        target = FOLDER / f"run_{corner}"
        names = [f"{cells.lookup(short).name}.json" for short in shorts] + ["tau.json"]
        for name in names:
            content = json.dumps(case(source / name), indent=1) + "\n"
            (target / name).write_text(content)
            print(f"{target / name}: run {json.loads(content)['record']['run']}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_generate.py SWEEP_ROOT")
    main(sys.argv[1])
