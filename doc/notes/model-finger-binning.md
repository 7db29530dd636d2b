# The model bench's runs had the kit's finger binning off

## What we saw

The first pump-current runs of the model bench (tt, schematic, bias and pump with vctrl held at vdd/2) gave 119.47 uA up and 121.56 uA down. The same runs with the kit's start-up settings gave 121.22 uA and 121.23 uA.

## Cause

A command bench starts ngspice in folders of its own, and signoff writes its start-up file only for deck benches. Without `set ngbehavior=hsa` the kit bins a multi-finger device on its total width, so the pump's six-finger up switches took another bin's parameters than its one-finger replica (see the note on finger binning of the pump).

## Fix

Every run of model/blocks.py now writes a .spiceinit into its folder with `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`.
