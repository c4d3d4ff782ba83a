* small_macro, schematic with its ports on two lines

.subckt small_macro clk din iref outp outn
+ vdd vss
xload vdd outp outn vss load
.ends small_macro
