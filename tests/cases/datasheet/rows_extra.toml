# Rows of a second configuration for the datasheet table

kind = "analog"

[[corner]]
name = "ff_hot"

[[spec]]
name = "codes"
about = "Same row name in another configuration"
figure = "codes.line_error_pct"
max = 0.3
unit = "%FS"

[[spec]]
name = "release_gap"
about = "Gap while mute is released"
figure = "release.gap_ns"
min = 0.5
max = 3
unit = "ns"
