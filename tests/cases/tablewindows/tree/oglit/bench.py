"""Stand-in bench."""

import sys
from pathlib import Path
from types import SimpleNamespace

from oglit import arcdeck


def main(argv):
    if not Path(argv[0]).is_file():
        print(f"oglit.bench: error: run file {argv[0]} not found", file=sys.stderr)
        return 2
    print("[bench] stand-in run", flush=True)
    arcdeck.run_jobs([SimpleNamespace(params={"title": "stand-in point"})], "build", stage="tt_025C_1v80 sizing")
    arcdeck.run_jobs([SimpleNamespace(params={"title": "stand-in point"})], "build", stage="tt_025C_1v80 tables")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
