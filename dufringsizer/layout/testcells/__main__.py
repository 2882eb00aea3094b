import argparse
import sys
import time
from pathlib import Path

from . import CELLS, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.layout.testcells")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--root", default=".", help="project root; files go to ROOT/build")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    for path in build(Path(arguments.root), arguments.cells):
        print(path)
    print(f"built {len(arguments.cells)} cells in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
