# Multi-finger devices and model binning

Our first multi-finger devices gave nonsense. With ngspice's default behaviour, an nfet_01v8 with nf above 1 is binned on its total width while its parameters are computed per finger. At L = 0.15 um, w = 6 with nf = 3 stopped with a fatal model error (negative u0 in the selected bin), and w = 6 with nf = 2 gave 35 uA/um against 102 uA/um for a single 3 um finger.

With `set ngbehavior=hsa` the bins follow the finger width. Every width and finger count that we checked then gave the current density of a single finger of the same width. The kit's spinit and the start-up file that signoff writes both set this mode. A hand run needs a .spiceinit with the same line (and `set num_threads=1`) in its run folder, otherwise it can silently simulate a different device.
