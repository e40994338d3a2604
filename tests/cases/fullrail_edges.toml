# Synthetic outputs for the full-rail gate: `times` x full_rail_fraction (from the spec) of VDD away from `rail`.
[[case]]
name = "high_just_past"
rail = "VDD"
times = 1.01
pass = false

[[case]]
name = "high_just_inside"
rail = "VDD"
times = 0.99
pass = true

[[case]]
name = "low_just_past"
rail = "GND"
times = 1.01
pass = false

[[case]]
name = "low_just_inside"
rail = "GND"
times = 0.99
pass = true
