# Device parts missing from .noise

## What we saw

The tail source and its bias share one .noise deck, and flicker must be told apart from thermal noise, so the estimate reads each device's parts of the output noise. A first trial deck, `noise v(out) v1 dec 1 1e3 1e4`, wrote only the frequency, inoise_spectrum and onoise_spectrum. With the summary count given (`dec 1 1e3 1e4 1`), the parts appeared (onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf, .id, .rd and so on), but the current plot after the run was the summary (noise2), and after a `destroy all` and an `ac` the next noise run was named noise2 again.

## Cause

ngspice keeps the per-device vectors only when a summary is asked for, and then makes two plots a run, the spectrum and the integrated summary. Plot names take the lowest free number of their kind, so the spectrum's name depends on what ran before.

## Fix

Every noise run whose parts are read asks for a summary and is preceded by `destroy all`, so its spectrum is always noise1, which `setplot noise1` selects before `wrdata ... all` (with wr_vecnames and wr_singlescale). The reader checks that the parts add up to the output spectrum within 0.1% and that the frequencies are the expected ones, so a wrong plot or a part left out stops the bench.
