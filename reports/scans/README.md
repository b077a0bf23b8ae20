# Scans behind the constraint grids

Generated files; do not edit. Each `CELL.USE.AXIS.json` was written by

    olflopwindow --build BUILD --workers 2 scan --cell CELL --use USE --axis AXIS \
        --values 0.01,0.02,0.03,0.045,0.06,0.08,0.1,0.14,0.18,0.24,0.3,0.4,0.5,0.625,0.75,0.875,1,1.25,1.5 \
        --fixed 0.01,1.5

at commit 5ffc558 on the extracted netlist with ngspice-45, each in a build folder of its own, and copied here
from `BUILD/scan/USE/extracted/`. Each file holds passfail and slope at 19 slews along its axis, the ten base
slews and the arithmetic middle of every pair of neighbours, with the other slew held at 0.01 and at 1.5 ns,
the two ends of its range. Every one of the 1,824 rows has both values. `python -m olflopwindow.gridrule CELL
USE` chooses both axes of a cell and use from its two files, `olflopwindow/grids.toml` names the axes they
chose, and `tests/test_gridrule.py` checks the committed axes against them.
