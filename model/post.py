"""Post-run hook of the benches: python3 -m model.post BENCH (run folder in SIGNOFF_DIR)."""

import importlib
import os
import sys

from model import window_edges

BENCHES = ("track_hold", "converter", "wake", "powerup", "early_edges") + window_edges.BENCHES


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m model.post {{{','.join(BENCHES)}}}")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or not os.path.isdir(run_dir):
        sys.exit("SIGNOFF_DIR is not set to a run folder")
    if argv[1] in window_edges.BENCHES:
        window_edges.main(run_dir, argv[1])
    else:
        importlib.import_module(f"model.{argv[1]}").main(run_dir)


if __name__ == "__main__":
    main(sys.argv)
