# Scans behind the constraint grids

Generated files; do not edit. Each `CELL.USE.AXIS.json` was written by

    python -m olflopwindow.cli --build BUILD --workers 4 scan --cell CELL --use USE --axis AXIS \
        --values 0.01,0.03,0.06,0.1,0.18,0.3,0.5,0.75,1,1.5 --fixed 0.01,1.5

on the extracted netlist with ngspice-45, and copied here from `BUILD/scan/USE/extracted/`. Each file holds
passfail and slope at ten slews along its axis, with the other slew held at 0.01 and at 1.5 ns, the two ends
of its axis. Eleven files were written at commit e3b7668. `sky130_fd_sc_hd__dfsbp_2.underhood.clock_slew.json`
was written again at commit e8f5391, because at e3b7668 six slope values of DF-QR at data 1.5 ns had none.
`olflopwindow/grids.toml` names the axes that these scans chose, and `tests/test_gridrule.py` checks the
committed axes against them.
