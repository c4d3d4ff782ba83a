# Datasheet

Text before the table.

<!-- electrical characteristics, written by doc/datasheet.tcl -->
an old table

Text after the table.
