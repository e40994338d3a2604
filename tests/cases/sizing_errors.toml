# Damaged copies of a cell's sizing.toml (tests/test_sizing.py): each case replaces the text `find` (it must occur
# in cells/<cell>/sizing.toml) with `replace`; `gc-char size <cell> --sizing <copy> --fit-only` must stop with exit
# status 1 and the message `<copy>: <key>: ...` containing `error`.
cell = "cplxor2_1"

[[case]]
name = "unknown_device"
find = '"01" = "RM2*CX"'
replace = '"01" = "RM11*CX"'
key = "equations.X.01"
error = "no device M11"

[[case]]
name = "not_a_delay"
find = '"01" = "RM2*CX"'
replace = '"01" = "RM2 + CX"'
key = "equations.X.01"
error = "adds"

[[case]]
name = "parallel_of_capacitances"
find = '"10" = "RM10*CY"'
replace = '"10" = "RM10*(CY || CX)"'
key = "equations.Y.10"
error = "'||' joins resistances only"

[[case]]
name = "single_bar"
find = '"10" = "RM10*CY"'
replace = '"10" = "(RM10 | RM9)*CY"'
key = "equations.Y.10"
error = "single '|'"

[[case]]
name = "node_without_logic"
find = '"01" = "RM2*CX"'
replace = '"01" = "RM2*CX + RM4*Cfoo"'
key = "equations.X.01"
error = "node foo is neither an output nor in [nodes]"

[[case]]
name = "missing_state"
find = '"10" = "RM10*CY"'
replace = ''
key = "equations.Y.10"
error = "missing"

[[case]]
name = "bad_state"
find = '"10" = "RM10*CY"'
replace = "\"10\" = \"RM10*CY\"\n\"2\" = \"RM10*CY\""
key = "equations.Y.2"
error = "a state is 2 digits"

[[case]]
name = "limits_reversed"
find = "nfet_w_um = [0.42, 0.75]"
replace = "nfet_w_um = [0.75, 0.42]"
key = "limits.nfet_w_um"
error = "min < max"

[[case]]
name = "node_not_in_schematic"
find = 'nx = "!B"'
replace = "nx = \"!B\"\nny = \"A\""
key = "nodes.ny"
error = "no net ny"

[[case]]
name = "node_logic_unknown_input"
find = 'nx = "!B"'
replace = 'nx = "!C"'
key = "nodes.nx"
error = "not an input"

[[case]]
name = "unknown_key"
find = "[targets]"
replace = "[tragets]"
key = "tragets"
error = "unknown key"

[[case]]
name = "search_steps_not_decreasing"
find = "steps_um = [0.16, 0.08, 0.04]"
replace = "steps_um = [0.08, 0.16]"
key = "search.steps_um"
error = "decreasing"

[[case]]
name = "one_fit_load"
find = "loads_ff = [10.0, 20.0]"
replace = "loads_ff = [10.0, 10.0]"
key = "fit.loads_ff"
error = "two different loads"
