* FIR-DAC step response
.include benches/include/firdac.sp
.include benches/include/step.sp
.end
