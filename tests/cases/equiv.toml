# Netlist-against-RTL simulation (flow/yosys/equiv_sim.py reads this file; tests/test_equiv.py too).
# Up to exhaustive_max_inputs input bits every vector is simulated. Above that a fixed count of vectors from a
# fixed seed: vector 0 all zeros, vector 1 all ones, vector k >= 2 the low n bits of
# SHA-256("<seed>:<k>:0") || SHA-256("<seed>:<k>:1") || ... (as many digests as n needs, read big-endian),
# so any tool can regenerate them. --seed and --vectors on the command line override these.
# A sample, not a proof: flow/yosys/equiv_formal.py proves a netlist of any width.
exhaustive_max_inputs = 16

[random]
seed = 1
vectors = 65536        # as many as the largest exhaustive run (2**16)
