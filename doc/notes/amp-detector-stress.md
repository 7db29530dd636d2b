# Stress on the detector and the logic nodes

## What we saw

The stress run puts the tank stand-in at 1.95 V differential peak and 0.80 V common mode, with vdd at 1.89 V and -40 C and the strobe running (scratch runs and the amp bench, schematic, 2026-12-22).

- The review found 2.014 V from vdd to tankp on a follower at ff, because the tank's trough goes about 0.17 V below vss.
- With the followers cascoded, the worst device moved to the StrongARM: dp and dn reached 1.99 V when the strobe rose, then strobe_b 1.997 V after the strobe buffer's second stage was made smaller, then the latch's nodes 1.96 to 2.16 V. A NOR latch pumped the node inside its pfet pair to 2.16 V over okq. A latch of two weak inverters with set and clear switches dropped okq to -0.36 V at ff and switched slowly.

## Cause

A follower's drain at vdd sees the whole trough below vss. The logic nodes overshoot because each fast edge couples through the next gate's overlap capacitance into an output that a small device holds, and a node inside a series pair floats between decisions.

## Fix

- An lvt cascode with its gate at vdd holds the followers' drains about 0.6 V under vdd, with 0.1 pF to feed the current pulses. The followers now see at most 1.49 V (ff).
- The resets of dp and dn were removed. The regenerative pair precharges them, and with the preamplifier in front the decision at ss still takes under 2 ns.
- strobe_b, the StrongARM's outputs and every latch node carry 8 fF, and the set and clear inputs sit at the bottom of the NAND stacks.

The amp bench's worst figure is now 1.946 V (tt), 1.945 V (ss) and 1.937 V (ff), on the StrongARM and latch nodes at the strobe's edges.
