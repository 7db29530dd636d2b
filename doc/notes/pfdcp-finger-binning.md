# Bench results depend on the finger binning mode

## What we saw

Run in a folder without a start-up file, the testbench showed 7.4% up/dn mismatch at vdd - 0.35 V instead of 0.6%, and a net charge of -0.5 fC at zero offset. Without `set ngbehavior=hsa`, ngspice bins a multi-finger device on its total width. The up switches (6 um as six 1 um fingers) fell into the 6 um bin, whose A2 the model check reported as negative and clamped, and carried a different current from the one-finger replica switch.

## Fix

None needed in the cells. Every figure in our notes comes from runs with the kit's spinit as .spiceinit, which sets the hsa mode. With that mode every multi-finger device we use gives exactly the current density of one finger.

The pfdcp command bench writes its own decks into fresh run folders, which have no start-up file either. Its first runs read -1.6% mismatch at vdd/2 and -7.0% at vdd - 0.35 V at tt for cells that give 0.09% and 1.24% in the hsa mode. The bench now writes `set ngbehavior=hsa` into a .spiceinit in every run folder.
