* Clock generator on the extracted delay line
.include build/extracted/delay_line.spice
.include benches/include/clock.sp
