# MONTAIL

MONTAIL is a 3.2 GHz integer-N charge-pump LC PLL on SKY130 that clocks the CK and DQS phases of a DDR4-3200-class PHY. Its oscillator is a complementary p-n class-B LC VCO whose NMOS and PMOS common-source nodes each carry a resonator tuned to 2f0, so that the tail devices do not load the tank at the peaks of the swing. A CML quadrature divide-by-2 gives the 1.6 GHz CK and its 90° phases, and a TSPC divide-by-16 closes the loop to the 100 MHz reference (N = 32). The PLL runs from 1.8 V ±5% over -40 to 105 °C.

```
 ref ──►┌─────┐ up/dn ┌────┐ icp ┌────┐ vctrl ┌──────────────┐ 3.2 GHz ┌─────────┐ I,Q 1.6 GHz ┌──────────┐   ┌──────────┐
        │ PFD ├──────►│ CP ├────►│ LF ├──────►│ p-n class-B  ├────────►│ CML /2  ├────────────►│ CML→CMOS ├─┬►│ gated    ├─► ck0 ck90
 fb ───►└──┬──┘       └─▲──┘     └────┘       │ VCO, 2f0 tail│         │ quadrat.│             └──────────┘ │ │ buffers  ├─► ck180 ck270
   ▲       │ near       │ cp_en, vctrl_hold   └──▲───▲───┬───┘         └─────────┘                          │ └────▲─────┘
   │       ▼            │                band[4:0] tail[2:0] amp_ok                                         │      │ out_en
   │   ┌──────────────────────────────────────────┐  fallback │                                             │      │
   │   │ control logic (not built yet): sequencer,│◄──────────┘                                             │      │
   │   │ band search, tail cal, lock and LOR      ├───────────────────────────────────────────────────────────────┘
   │   │ detectors, registers                     │◄── fb_clk                                              │
   │   └──────────────────────────────────────────┘                                                          │
   └──────────────────────────────── fb_clk 100 MHz ◄── TSPC /16 ◄───────────────────────────────── ck0 (ungated)
```

## Results

Every figure below is from a schematic simulation with estimated wire loads, made by `signoff run signoff/montail.toml` (run S1 below). No block is drawn yet, and no model or logic exists yet. The full list of what is not met stands in [signoff/pending](signoff/pending).

| row | limit | value | corner | from | run |
|---|---|---|---|---|---|
| lock_typical: largest ref-to-fb error over the last 20 reference cycles | at most 50 ps | 18.7 ps | tt | schematic, whole transistor loop | S1 |
| lock_corners: the same at every corner | at most 50 ps | 18.7 / 12.6 / 27.2 ps | tt / ss / ff | schematic, whole transistor loop | S1 |
| lock_start: error at the first compared reference edge | at least 300 ps | 500.1 ps (every corner) | tt, ss, ff | schematic, whole transistor loop | S1 |
| power_typical: whole PLL in lock, tail resonators on, outputs enabled into 100 fF | at most 36 mW | 15.57 mW | tt | schematic | S1 |
| gate_pulse: narrowest pulse of a gated output | at least 40% | 48.9% | ff (worst of three) | schematic | S1 |
| bias_startup: beta multiplier at 90% after the supply ramp | at most 1000 ns | 51.8 ns | ss (worst of three) | schematic | S1 |
| quad_skew: I to Q skew at the CMOS outputs, 3 sigma of 30 samples | within ±3 ps | 7.27 ps, **unmet** | ss | schematic, not yet extracted | S1 |
| every other row | | not built yet | | | pending list |

Run S1 is `signoff run signoff/montail.toml` of 2026-12-21 on commit a7fc89e, with the session's faster build of ngspice 45. CI runs the stock build. The lock settled to within 50 ps 0.70 us (tt), 0.39 us (ss) and 0.85 us (ff) after the pump was enabled. The preset band was 12 at tt, 8 at ss and 17 at ff, and the KVCO measured at the lock point was 59, 55 and 55 MHz/V.

Figures from the block benches, run by hand at tt (schematic, not part of the sign-off run), are in doc/vco.md, doc/pfdcp.md and doc/blocks.md. Among them are the VCO's range of 2.77 to 3.64 GHz over the bank, a VCO amplitude of 1.19 V differential at 3.2 GHz against the planned 1.35 V, and a pump current of 118.5 uA with at most 1% up/dn mismatch over the pump window.

The closed-loop run at tt starts from a preset band code and vctrl, with the reference 500 ps behind the feedback edge, and simulates the whole PLL on transistors (every block of the diagram but the control logic, whose outputs are held at the values a finished calibration would give). One corner of the loop bench (tuning, pre-run and a 1.2 us lock run) took 3788 s of CPU at tt, 3624 s at ss and 3948 s at ff in run S2, and 721, 686 and 752 s in run S1. That is over the 30 minutes at which the specification asks for the two-run scheme, which is not built yet and stands in the pending list. Run S2 is `.ci/run` on a clean clone of commit a7fc89e on 2026-12-21, with the stock ngspice build that CI uses and an empty HOME. Later commits changed documents and a retry of the pre-run that no corner reached. It passed (SIGNOFF OPEN, exit 0) in 66 minutes, and gave every figure of the table above unchanged.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is made by `make plots` (model/plot_lock.py) from run S1's loop folder at tt.

## Set-up

The machine needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
python3 -m pip install -r requirements.txt     # pinned Python packages
make lock                                      # the closed-loop lock at the typical corner
```

## Tests

```
make check
```

This runs the unit tests of the measurement code (pytest), then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` does the same after installing the Python packages. A whole run took 66 minutes on 8 cores in run S2, most of it the closed-loop runs at the three corners. `make sim BENCH=gate CORNER=ss` runs one bench at one corner.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks of kit devices, the VCO assembly `vco.spice`, the coil models and the top `montail.spice` |
| benches/ | ngspice testbenches of the blocks, and the behavioural stand-in top used to bring up the loop |
| model/ | the loop bench (`loop.py`), the waveform measurements (`measure.py`, `pulses.py`) |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review, block notes, and design failures in doc/notes/ |
