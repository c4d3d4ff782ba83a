# Rows for the datasheet table

kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "codes"
about = "Nine settled duty codes, largest distance from the endpoint line"
figure = "codes.line_error_pct"
max = 0.3
unit = "%FS"

[[spec]]
name = "clock_gap"
about = "Conduction gap, both polarities"
figure = "clock_gen.gap_ns"
min = 0.5
max = 3
unit = "ns"

[[spec]]
name = "drift"
about = "Trimmed drift"
figure = "trim.drift_pct"
min = -1.0
max = 1.0
unit = "%"
stretch = true

[[spec]]
name = "model_agreement"
about = "Model against the transistors"
figure = "model.error_pct"
max = 0.2
unit = "%FS"
