# eq16: the first deliverable's routed block

`eq = (a == b)` for two 16-bit inputs (`eq16.v`): every logic cell of the first deliverable (inv_1, nand2_1,
nor2_1, aoi21_1 and the CPL XOR/XNOR cplxor2_1) with the tap and fill cells in one routed, extracted and signed-off
block. `config.toml` lists those cells as `required_cells`; a test fails if the mapped or the routed netlist lacks
one of them.

How synthesis reaches them: Yosys `synth`, then a techmap (written by `blockflow.py synth` from the Liberty) maps
every `$_XOR_`/`$_XNOR_` onto cplxor2_1, which abc cannot use (it maps one-output cells only), and `abc -liberty`
maps the rest. No structural netlist and no per-block script: the same flow as every block
([docs/blocks.md](../../docs/blocks.md)). With 32 inputs the netlists are proved equal to the RTL (Yosys miter, ABC
`iprove`) and simulated on a fixed-seed count of random vectors.

`make block-eq16` runs it alone; results land in `build/blocks/eq16/`, gate reports in
`build/reports/block/eq16_<check>.json`, STA against SPICE in `build/reports/blockspice/eq16_<corner>.json`.
