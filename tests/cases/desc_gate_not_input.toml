# Without a routing plan the generator joins each input to its one gate column: a gate on the internal node nx
# (and inputs on diffusion) need [layout.route].
cell = "cplxor2_1"
file = "cell.toml"
find = "[layout.route]"
replace = "[unrouted]"
expect = ["cell.toml: layout:", "gate `nx` is not an input", "need a [layout.route]"]
