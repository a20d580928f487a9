# Reset test on the mapped netlist

The reset test first connected the logic by name with count as an 11-bit bus, and Icarus stopped at elaboration on the mapped netlist with "port count is not a port of dut". The synthesis script runs splitnets -ports so that the SPICE netlist gets one node a bit, and the mapped module therefore has eleven single-bit ports named count[0] to count[10] in place of the bus.

The testbench now connects those ports by their escaped names when it is compiled with GATE defined, and the bus when it runs on the RTL. The bench compiles it both ways.
