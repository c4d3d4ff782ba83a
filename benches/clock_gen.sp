* Clock generator on the delay line
.include benches/include/clock.sp
