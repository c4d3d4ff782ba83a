# Datasheet

Text before the table.

<!-- electrical characteristics, written by doc/datasheet.tcl -->
an old table
<!-- end of electrical characteristics -->

Text after the table.
