# TSPC bench: start states under uic

The divider bench starts three dividers from chosen node voltages with .ic and uic. In the first version the states were not the ones we had written. Nodes set high started at about 2.5 V, and nodes set low started at up to 0.6 V.

With uic every node without an .ic starts at 0 V, the supply nodes included. At the first time point the sources pulled the supplies to vdd and the step coupled through the device capacitances into the stage nodes. We now give the supply nodes their own .ic at vdd. The stage nodes then start within a few mV of their set values. The main divider still sees a supply step from 0 V, and a separate divider sees a 40 ns supply ramp.

Two smaller bench faults are worth noting:

- The duty measure first took the first falling edge after a fixed time. At ss that edge came before the first rising edge, and the duty read negative. The fall is now searched from the measured rising edge.
- In ngspice control code a vector named c or i can collide with the built-in constants (speed of light, imaginary unit). The benches use whole-word names for their vectors.
