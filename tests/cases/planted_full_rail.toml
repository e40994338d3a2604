# The must-fail input of tests/test_planted_bugs.py for tests/patches/extsim_full_rail_10pct.patch (a deliberate test
# bug: the extracted-function check of a logic cell takes the full-rail limit as 10 % of VDD). The test copies the
# extracted netlist of its cell (build/ext/<rc of the first post-extraction-function corner>/) to its run folder
# under build/run/planted/ and adds a resistor from every output to VGND: with the output high, the pull-up fights
# the resistor and the output settles short of VDD. The test requires that the output settles more than the spec's
# full_rail_fraction and less than 10 % of VDD off its rail at every post-extraction-function corner, that the
# unpatched check fails the copy and that the patched check passes it.
resistor_ohm = 200e3
