# Rows of a made-up reference for tests/test_datasheet_table.py
kind = "models"
kit = "nokit"

[[spec]]
name = "settle"
figure = "top.settle_ns"
max = 60
unit = "ns"
about = "Settling, at the limit at tt"

[[spec]]
name = "max_above"
figure = "top.a_ns"
max = 60
unit = "ns"
corners = ["tt"]
reason = "one corner is enough"
about = "Just above a max"

[[spec]]
name = "max_below"
figure = "top.b_ns"
max = 60
unit = "ns"
corners = ["tt"]
reason = "one corner is enough"
about = "Just below a max"

[[spec]]
name = "min_at"
figure = "stab.pm_deg"
min = 45
unit = "deg"
corners = ["tt"]
reason = "one corner is enough"
about = "At a min"

[[spec]]
name = "min_below"
figure = "stab.c_deg"
min = 45
unit = "deg"
corners = ["tt"]
reason = "one corner is enough"
about = "Just below a min"

[[spec]]
name = "min_above"
figure = "stab.d_deg"
min = 45
unit = "deg"
corners = ["tt"]
reason = "one corner is enough"
about = "Just above a min"

[[spec]]
name = "spread"
figure = "vref.vref_v"
max = 0.006
unit = "V"
samples = 40
statistic = "sigma"
about = "Mismatch sigma"

[[spec]]
name = "trimmed"
figure = "trim.err_mv"
min = -1.5
max = 1.5
unit = "mV"
samples = 3
corners = ["tt", "ss_cold"]
reason = "two corners are enough"
about = "Trimmed error, every sample"

[[spec]]
name = "ramps"
figure = "startup.t_ready_us"
max = 200
unit = "us"
corners = ["tt"]
reason = "one corner is enough"
about = "Ready after the ramp, two ramps"

[[spec]]
name = "model_agree"
figure = "model.err_pct"
max = 15
unit = "%"
about = "Model against the transistors"

[[spec]]
name = "forgotten"
figure = "other.x_v"
max = 1
unit = "V"
about = "A row that no bench ran"
