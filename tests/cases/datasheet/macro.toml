# Whole macro, for the datasheet tests

[[spec]]
name = "macro_step"
about = "Step response of the whole drawn macro"
figure = "macro_step.shape_error_pct"
max = 0.5
unit = "%FS"
