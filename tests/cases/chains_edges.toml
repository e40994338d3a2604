# Cases for the chains gate |STA/ngspice - 1| <= tolerance_rel (flow/chains.py judge; the tolerance as the step
# takes it). STA = ngspice x (1 + side x times x tolerance_rel): with 0.10, times 1.1 gives 1.11 / 0.89 (just past:
# fail) and times 0.9 gives 1.09 / 0.91 (just inside: pass). Each case at two delays (ns).

[[case]]
what = "STA slow, just past (1.11)"
side = 1
times = 1.1
pass = false

[[case]]
what = "STA fast, just past (0.89)"
side = -1
times = 1.1
pass = false

[[case]]
what = "STA slow, just inside (1.09)"
side = 1
times = 0.9
pass = true

[[case]]
what = "STA fast, just inside (0.91)"
side = -1
times = 0.9
pass = true

[[case]]
what = "equal"
side = 1
times = 0.0
pass = true

[[case]]
what = "STA twice ngspice"
side = 1
times = 10.0
pass = false

[[case]]
what = "no STA path (no figure)"
sta = "none"
pass = false

[[case]]
what = "ngspice delay not positive"
spice_ns = 0.0
pass = false

[[case]]
what = "not a number"
sta = "nan"
pass = false
