# Input buffer on the fast net

With the flow's own port buffering, global placement put an input buffer on fast (a sky130_fd_sc_hd__clkdlybuf4s15_1, the delay cell that buffer_ports picks when it is given no cell). The sampler's D pin was then driven through that buffer instead of by the ring, and the flow bench failed its check that fast reaches the sampler's D pin alone.

The flow script now marks the fast net dont_touch in a hook at the start of floorplanning. The mark is kept in the database through every later step. buffer_ports skips the net, and no later repair buffered it, so the other ports can still be buffered. They are given sky130_fd_sc_hd__buf_2 in place of the delay cell. The bench reads the mark back from the final database and checks the routed netlist as before.
