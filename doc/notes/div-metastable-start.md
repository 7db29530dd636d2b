# Divider start from a balanced operating point

In the first runs the divider never toggled, even with the tank drive running. The DC operating point of a master-slave CML divider is exactly balanced (ip = in, qp = qn), and a noiseless transient has nothing to move it off that point, so the latches stayed there for the whole 8 ns.

The bench now starts the I latch 20 mV off balance with .ic, and the divider is running within the first clock cycles. Any deck that holds quad_div (the top level and the loop runs) needs a similar .ic on the divider outputs, or it will show a dead divider that silicon would not have.
