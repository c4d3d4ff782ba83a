* Drawn macro step response
.include benches/include/step.sp
.end
