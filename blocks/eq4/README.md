# eq4: the spine's routed block

`eq = (a == b)` for two 4-bit inputs (`eq4.v`), built with guardcell cells only, placed and routed on
`guardcell_site` rows, extracted, timed and signed off like a real block: the 8 inputs allow every input vector in
simulation beside the proof. How blocks are built and judged, and how to add one: [docs/blocks.md](../../docs/blocks.md).
`make block-eq4` runs it alone; results land in `build/blocks/eq4/`, gate reports in
`build/reports/block/eq4_<check>.json`.
