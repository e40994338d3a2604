# The independent bench of sequential cells (tests/bench/seq.py; judged by tests/bench/checks.py seq_check on the
# build's reports build/reports/resim/<cell>_<corner>.json; tests/test_liberty_seq.py).
#
# Delays and transitions (CLK->Q, RESET_B->Q) are judged by the spec's [tolerances] resim_rel / resim_abs_ns, power,
# capacitance and leakage by resim_rel, as for logic cells. The constraints (setup, hold, recovery, removal) and the
# minimum pulse widths, re-found by the bench's own bisection (1 ps resolution), are judged by resim_rel of the
# bench's value or constraint_abs_ns, whichever is larger: 5 ps, the figure set for the sequential bench (a constraint
# near zero has no relative scale; the spec holds no figure for constraints).
constraint_abs_ns = 0.005

# Must-fail cases: each a damaged copy of the committed Liberty of the timing corner (session.timing_corner()), judged
# by the unchanged seq_check with the build's bench report of that corner; each must fail, and `names` must be part
# of one failure. Whole tables are damaged (or an attribute), so every point the bench checks carries the damage.
# op: swap_timing_type (two timing groups of `pin` exchange their timing_type), swap_tables (two tables of one
#     group), copy_table (table of `from_type` written into `type`), other_corner (the tables of a group taken from
#     the Liberty of the first other Liberty corner with another process), scale_table (a whole table times
#     factor), scale_attr (a pin attribute times factor), mpw_least (a pulse width written as the least over the
#     bench's states instead of the largest), clear_best (RESET_B->Q cell_fall at the middle point written from the
#     bench's fastest side state instead of the slowest), swap_when (two leakage states' `when` exchanged),
#     swap_power (rise_power and fall_power of a CLK internal_power group exchanged), set_ff (an attribute of the ff
#     group set to `value`).
[[damage]]
id = "setup_hold_swapped"
what = "D's setup_rising and hold_rising groups exchange their timing_type (setup values written as hold)"
op = "swap_timing_type"
pin = "D"
types = ["setup_rising", "hold_rising"]
names = "setup_rising"

[[damage]]
id = "setup_rise_fall_swapped"
what = "D setup_rising: rise_constraint and fall_constraint exchanged"
op = "swap_tables"
pin = "D"
type = "setup_rising"
tables = ["rise_constraint", "fall_constraint"]
names = "setup_rising"

[[damage]]
id = "hold_rise_fall_swapped"
what = "D hold_rising: rise_constraint and fall_constraint exchanged"
op = "swap_tables"
pin = "D"
type = "hold_rising"
tables = ["rise_constraint", "fall_constraint"]
names = "hold_rising"

[[damage]]
id = "recovery_as_removal"
what = "RESET_B removal_rising written with the recovery_rising values"
op = "copy_table"
pin = "RESET_B"
from_type = "recovery_rising"
type = "removal_rising"
table = "rise_constraint"
names = "removal_rising"

[[damage]]
id = "setup_other_corner"
what = "D setup_rising rise and fall constraints taken from another corner's Liberty (another process)"
op = "other_corner"
pin = "D"
type = "setup_rising"
tables = ["rise_constraint", "fall_constraint"]
names = "setup_rising"

[[damage]]
id = "removal_other_corner"
what = "RESET_B removal_rising taken from another corner's Liberty (another process)"
op = "other_corner"
pin = "RESET_B"
type = "removal_rising"
tables = ["rise_constraint"]
names = "removal_rising"

[[damage]]
id = "clk_q_halved"
what = "CLK->Q cell_rise halved (the whole table)"
op = "scale_table"
pin = "Q"
related = "CLK"
type = "rising_edge"
table = "cell_rise"
factor = 0.5
names = "cell_rise"

[[damage]]
id = "clk_q_fall_halved"
what = "CLK->Q cell_fall halved (the whole table)"
op = "scale_table"
pin = "Q"
related = "CLK"
type = "rising_edge"
table = "cell_fall"
factor = 0.5
names = "cell_fall"

[[damage]]
id = "clk_q_edges_swapped"
what = "CLK->Q rise_transition and fall_transition exchanged"
op = "swap_tables"
pin = "Q"
related = "CLK"
type = "rising_edge"
tables = ["rise_transition", "fall_transition"]
names = "transition"

[[damage]]
id = "clear_doubled"
what = "RESET_B->Q cell_fall doubled (the whole table)"
op = "scale_table"
pin = "Q"
related = "RESET_B"
type = "clear"
table = "cell_fall"
factor = 2.0
names = "cell_fall"

[[damage]]
id = "clear_best_state"
what = "RESET_B->Q cell_fall at the middle point from the fastest side state (CLK, D) instead of the slowest"
op = "clear_best"
names = "cell_fall"

[[damage]]
id = "mpw_clk_high_halved"
what = "CLK min_pulse_width_high halved"
op = "scale_attr"
pin = "CLK"
attr = "min_pulse_width_high"
factor = 0.5
names = "min_pulse_width_high"

[[damage]]
id = "mpw_clk_high_least"
what = "CLK min_pulse_width_high written as the least over the new D = 0 and 1 instead of the largest"
op = "mpw_least"
pin = "CLK"
attr = "min_pulse_width_high"
names = "min_pulse_width_high"

[[damage]]
id = "mpw_clk_low_least"
what = "CLK min_pulse_width_low written as the least over the new D = 0 and 1 instead of the largest"
op = "mpw_least"
pin = "CLK"
attr = "min_pulse_width_low"
names = "min_pulse_width_low"

[[damage]]
id = "mpw_reset_least"
what = "RESET_B min_pulse_width_low written as the least over CLK = 0 and 1 instead of the largest"
op = "mpw_least"
pin = "RESET_B"
attr = "min_pulse_width_low"
names = "min_pulse_width_low"

[[damage]]
id = "clk_power_edges_swapped"
what = "the CLK pin's rise_power and fall_power exchanged in its first internal_power group (Q steady)"
op = "swap_power"
pin = "CLK"
names = "internal_power"

[[damage]]
id = "q_power_doubled"
what = "Q's internal power (related CLK) rise_power doubled"
op = "scale_table"
pin = "Q"
related = "CLK"
type = "internal_power"
table = "rise_power"
factor = 2.0
names = "rise_power"

[[damage]]
id = "d_cap_doubled"
what = "D rise_capacitance doubled"
op = "scale_attr"
pin = "D"
attr = "rise_capacitance"
factor = 2.0
names = "pin D rise_capacitance"

[[damage]]
id = "leak_iq_swapped"
what = "the leakage states CLK=0, D=0, RESET_B=1 with IQ = 0 and with IQ = 1 exchange their values"
op = "swap_when"
states = [{ CLK = 0, D = 0, RESET_B = 1, IQ = 0 }, { CLK = 0, D = 0, RESET_B = 1, IQ = 1 }]
names = "leakage"

[[damage]]
id = "ff_falling_edge"
what = "the ff group's clocked_on written \"!CLK\" (a falling-edge flop: the bench simulated a rising-edge one)"
op = "set_ff"
attr = "clocked_on"
value = "!CLK"
names = "ff"
