# layout: generated cells lost after saving them by path

What failed: the first run of layout/ensmill_core.tcl placed no device
("Cell sky130_fd_pr__nfet_01v8_... couldn't be read"; magic log).

Cause: `save build/layout/cells/NAME` renames the cell to the path given, so
the second device of the same generated cell and every getcell by its name
found nothing.

Fix: set the cell's folder with `cellname filepath NAME DIR` and `save` with
no argument, once a generated cell.
