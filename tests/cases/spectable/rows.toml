[[spec]]
name = "dc_fast"
figure = "dc_fast.error_pct"
max = 1
unit = "% FS"
about = "fast-scan sinc2 error"

[[spec]]
name = "agreement"
figure = "dc_fast.gap_pct"
max = 0.5
unit = "% FS"
about = "model against transistors"

[[bench]]
name = "model"

[[spec]]
name = "sndr"
figure = "model.sndr_fast_db"
min = 84
stretch = true
about = "model SNDR"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
about = "routing violations"
