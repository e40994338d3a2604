# Chains of extracted cells for flow/chains.py: the pass-input Liberty proved in a path.
# Each chain is timed twice at each corner of [bench]: OpenSTA on the library's Liberty (structural Verilog of the
# chain, the blocks' driving cell on its input, set_load on its outputs, the side nets held by set_case_analysis)
# and ngspice on the cells' extracted netlists (build/ext/<rc>/) with the same driving cell, side levels and loads.
# The gate compares the path delay per edge: |STA/SPICE - 1| <= tolerance_rel.
#
# [[chain]]
#   name      report name (build/reports/chains/<name>_<corner>.json)
#   what      one line for the table and tests/unmet.toml
#   input     the net the driving cell drives: the path starts there (rise and fall are both timed)
#   cells     the instances, in any order: { name, cell = folder under cells/, pins = { pin = net } }; every input
#             pin is connected, an output pin left out is unconnected (no load in either tool)
#   loads     output nets (ports of the chain) and their load in pF, or "sdc" = spec [block.sdc] output_load_pf
#   states    the levels of the side nets (nets named only here and on cell inputs), one table per state; each
#             state must let the input toggle every output (checked); each is one ngspice transient

[bench]
corners = ["tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60"]
                                             # spec corners: the timing and post-extraction ones (tt_025C_3v30,
                                             # ss_125C_3v00), and the hold corner, whose Liberty gives the
                                             # blocks' hold STA its min delays: the chains prove that Liberty
                                             # in a path at the fast end as well
tolerance_rel = 0.10                         # the gate: STA within 10 % of ngspice, per edge
driver_input_transition = "table_min"        # at the driving cell's input, both tools: OpenSTA's
                                             # set_driving_cell -input_transition_rise/fall, ngspice's linear ramp
                                             # (that time between the slew thresholds). "table_min" = the spec's
                                             # smallest input_transition_ns index. The blocks' SDC gives none
                                             # (OpenSTA takes 0, its tables extrapolated); a step in ngspice moves
                                             # the path by up to 7 % with its edge time (gate-drain kick, see
                                             # flow/chains.py), so both sides take a transition inside the tables.
window_ns = 10.0                             # per input edge; every net must settle within full_rail_fraction
tstep_ps = 1.0                               # transient step and its ceiling
jobs = 2                                     # ngspice runs at a time (one thread each)

# --- the machinery on the cells that exist today --------------------------------------------------------------

[[chain]]
name = "inv_nand2_inv"
what = "inv_1 -> nand2_1 (A; B steady 1) -> inv_1"
input = "a"
cells = [
  { name = "u1", cell = "inv_1", pins = { A = "a", Y = "n1" } },
  { name = "u2", cell = "nand2_1", pins = { A = "n1", B = "b", Y = "n2" } },
  { name = "u3", cell = "inv_1", pins = { A = "n2", Y = "y" } },
]
loads = { y = "sdc" }
states = [{ b = 1 }]

[[chain]]
name = "nand2_nand2"
what = "nand2_1 Y -> nand2_1 A (both B steady 1)"
input = "a"
cells = [
  { name = "u1", cell = "nand2_1", pins = { A = "a", B = "b1", Y = "n1" } },
  { name = "u2", cell = "nand2_1", pins = { A = "n1", B = "b2", Y = "y" } },
]
loads = { y = "sdc" }
states = [{ b1 = 1, b2 = 1 }]

[[chain]]
name = "nor2_0p5f"
what = "nor2_1 (A; B steady 0) driving 0.5 fF"
input = "a"
cells = [{ name = "u1", cell = "nor2_1", pins = { A = "a", B = "b", Y = "y" } }]
loads = { y = 0.0005 }
states = [{ b = 0 }]

[[chain]]
name = "nor2_50f"
what = "nor2_1 (A; B steady 0) driving 50 fF"
input = "a"
cells = [{ name = "u1", cell = "nor2_1", pins = { A = "a", B = "b", Y = "y" } }]
loads = { y = 0.05 }
states = [{ b = 0 }]

[[chain]]
name = "inv_aoi21_inv"
what = "inv_1 -> aoi21_1 (A1; A2 steady 1, B1 steady 0) -> inv_1"
input = "a"
cells = [
  { name = "u1", cell = "inv_1", pins = { A = "a", Y = "n1" } },
  { name = "u2", cell = "aoi21_1", pins = { A1 = "n1", A2 = "a2", B1 = "b1", Y = "n2" } },
  { name = "u3", cell = "inv_1", pins = { A = "n2", Y = "y" } },
]
loads = { y = "sdc" }
states = [{ a2 = 1, b1 = 0 }]

# --- the CPL XOR/XNOR (cells/cplxor2_1): needs its extracted netlist and its Liberty -----------------------------
# Its inputs drive pass devices: the driving cell sees the output load through them. Both outputs are timed in
# every chain, each side input at 0 and at 1 (the XOR's two senses).

[[chain]]
name = "inv_cplxor2a_inv"
what = "inv_1 -> cplxor2_1 (A; B steady) -> inv_1 on X and on Y"
input = "a"
cells = [
  { name = "u1", cell = "inv_1", pins = { A = "a", Y = "n1" } },
  { name = "u2", cell = "cplxor2_1", pins = { A = "n1", B = "b", X = "nx", Y = "ny" } },
  { name = "u3", cell = "inv_1", pins = { A = "nx", Y = "yx" } },
  { name = "u4", cell = "inv_1", pins = { A = "ny", Y = "yy" } },
]
loads = { yx = "sdc", yy = "sdc" }
states = [{ b = 0 }, { b = 1 }]

[[chain]]
name = "inv_cplxor2b_inv"
what = "inv_1 -> cplxor2_1 (B; A steady) -> inv_1 on X and on Y"
input = "a"
cells = [
  { name = "u1", cell = "inv_1", pins = { A = "a", Y = "n1" } },
  { name = "u2", cell = "cplxor2_1", pins = { A = "sa", B = "n1", X = "nx", Y = "ny" } },
  { name = "u3", cell = "inv_1", pins = { A = "nx", Y = "yx" } },
  { name = "u4", cell = "inv_1", pins = { A = "ny", Y = "yy" } },
]
loads = { yx = "sdc", yy = "sdc" }
states = [{ sa = 0 }, { sa = 1 }]

[[chain]]
name = "cplxor2_cplxor2"
what = "cplxor2_1 X -> cplxor2_1 A (first's B and second's B steady), both outputs of the second"
input = "a"
cells = [
  { name = "u1", cell = "cplxor2_1", pins = { A = "a", B = "b1", X = "n1" } },
  { name = "u2", cell = "cplxor2_1", pins = { A = "n1", B = "b2", X = "x", Y = "y" } },
]
loads = { x = "sdc", y = "sdc" }
states = [{ b1 = 0, b2 = 0 }, { b1 = 0, b2 = 1 }, { b1 = 1, b2 = 0 }, { b1 = 1, b2 = 1 }]

[[chain]]
name = "cplxor2a_0p5f"
what = "cplxor2_1 (A; B steady) driving 0.5 fF on X and on Y"
input = "a"
cells = [{ name = "u1", cell = "cplxor2_1", pins = { A = "a", B = "b", X = "x", Y = "y" } }]
loads = { x = 0.0005, y = 0.0005 }
states = [{ b = 0 }, { b = 1 }]

[[chain]]
name = "cplxor2a_50f"
what = "cplxor2_1 (A; B steady) driving 50 fF on X and on Y"
input = "a"
cells = [{ name = "u1", cell = "cplxor2_1", pins = { A = "a", B = "b", X = "x", Y = "y" } }]
loads = { x = 0.05, y = 0.05 }
states = [{ b = 0 }, { b = 1 }]

[[chain]]
name = "cplxor2b_0p5f"
what = "cplxor2_1 (B; A steady) driving 0.5 fF on X and on Y"
input = "b"
cells = [{ name = "u1", cell = "cplxor2_1", pins = { A = "sa", B = "b", X = "x", Y = "y" } }]
loads = { x = 0.0005, y = 0.0005 }
states = [{ sa = 0 }, { sa = 1 }]

[[chain]]
name = "cplxor2b_50f"
what = "cplxor2_1 (B; A steady) driving 50 fF on X and on Y"
input = "b"
cells = [{ name = "u1", cell = "cplxor2_1", pins = { A = "sa", B = "b", X = "x", Y = "y" } }]
loads = { x = 0.05, y = 0.05 }
states = [{ sa = 0 }, { sa = 1 }]
