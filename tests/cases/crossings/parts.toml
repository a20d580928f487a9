[spice]
init = ["set num_threads=1"]

[[cell]]
name = "sonchaos_bias"
schematic = "spice/sonchaos_bias.spice"
bench = "startup"

[[cell]]
name = "sonchaos_chaos"
schematic = "spice/sonchaos_chaos.spice"
layout = "build/layout/sonchaos_chaos/sonchaos_chaos.gds"
bench = "startup"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "tclsh benches/ring_post.tcl"
