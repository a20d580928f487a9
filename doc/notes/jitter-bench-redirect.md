# Command benches never started ngspice

The shared bench code ran ngspice with `exec ... > log 2>@1 << ""`. Tcl requires 2>@1 to be the last word, so exec failed before any simulation and the jitter bench stopped with a Tcl error. The call is now `exec ngspice -b deck << "" >& log`, and the kit flip-flops that the decks use are listed as cells of the command benches so that the netlist holds them.
