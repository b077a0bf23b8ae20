"""sweep, verify and liberty --parts of dfrtp_4 at cabin on a 2 x 2 grid, each run as python -m olflopwindow.cli
runs it; prints the package modules that were imported, as JSON."""

import json
import runpy
import sys

from olflopwindow import digest, tables

BUILD, PARTS = sys.argv[1:3]
full = tables.load_grid


def small(cell, use, path=tables.GRIDS):
    grid = full(cell, use, path)
    return tables.Grid(grid.clock[:2], grid.data[:2], grid.slew[:2], grid.load[:2])


tables.load_grid = small

# the command's module is __main__ only while it runs, so what it imported is taken at its own sys.exit
seen = set()
leave = sys.exit


def exit_seen(code=0):
    seen.update(digest.imported_modules())
    leave(code)


sys.exit = exit_seen
for words, allowed in ((["sweep"], (0,)), (["verify"], (0, 4)), (["liberty", "--parts", PARTS, "-o", f"{BUILD}/lib"], (0,))):
    sys.argv = ["olflopwindow", "--build", BUILD, "--workers", "2", *words]
    try:
        runpy.run_module("olflopwindow.cli", run_name="__main__", alter_sys=True)
        code = 0
    except SystemExit as done:
        code = done.code
    if code not in allowed:
        leave(f"small_flow: {words[0]} ended with exit {code}")
print(json.dumps(sorted(seen)))
