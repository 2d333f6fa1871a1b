# Noureg

Noureg is a capless 1.2 V low-dropout regulator macro in SKY130. It runs from a 2.2 to 2.7 V
microbattery and supplies up to 15 mA to the LNA and PA rails of an in-stem crop sensor chip. A PMOS
pass device is driven by a two-stage error amplifier, and the loop is compensated by a capacitor from
the output into the folding node of the first stage (indirect compensation). The 100 pF output
capacitor is inside the macro, and the load may add up to 100 pF more. MODE selects full mode (0 to
15 mA) or eco mode (0 to 1 mA, lower quiescent current).

```
  VIN ─┬───────────────┬──────────────────────────────┬─────────────┐
       │          ┌────┴─────────────────────┐        │             │
  EN ──┤ ┌──────┐ │ stage 1        stage 2   │  GATE  │ ┌───────┐   │
  MODE ┴►│ bias ├►│ PMOS pair,     NMOS CS,  ├────────┴►│ pass  ├───┴──┬────────┬──► VOUT
         └──────┘ │ folded casc.   PMOS diode│          │ PMOS  │      │        │
                  └──▲────▲─────▲────────────┘          └───────┘      │     100 pF
                     │    │VREFD│VFB                                   │
                     │  refdiv  fbdiv ◄──────────────────────────────────┤
                     │  + Css   + Cff                                  │
                     └───── Rc ── Cc ──────────────────────────────────┘
  VREF 1.25 V ──► refdiv
```

The core (`noureg_core`) holds the error amplifier and its bias. The pass device, the two dividers and
the output capacitor sit beside it. Stage 2 drives a PMOS diode at GATE that is one unit of the
twelve-unit pass array, so the stage 2 current follows the load and GATE stays referred to VIN. Both
dividers use the same res_high_po unit, so VOUT = 1.25 V x 0.48 / 0.5 = 1.200 V tracks over process
and temperature.

## Results

All figures come from the schematic of every block (no layout is drawn yet), with junction areas and
estimated wire loads. The typical column is `runs/06-second-cut-tt.txt`, the two corner columns are
`runs/08-second-cut-corners.txt`, and the mismatch rows are `runs/10-signoff-run.txt`. Each entry is
the worst case over the row's loads, modes, external capacitors and temperatures at that corner.
Corners are tt (2.5 V, 27 C), ss_cold (ss, 2.2 V, -40 C, high R and C) and ff_hot (ff, 2.7 V,
85 C, low R and C), and the output rows also run at -40, 27 and 85 C at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output, lowest over line, load and mode | at least 1.164 V | 1.1842 V | 1.1786 V | 1.1865 V | met |
| Output, highest over line, load and mode | at most 1.236 V | 1.2013 V | 1.2011 V | 1.2013 V | met |
| Output with mismatch, mean less 3 sigma | at least 1.164 V | MM_MIN_TT | MM_MIN_SS | MM_MIN_FF | **missed** |
| Output with mismatch, mean plus 3 sigma | at most 1.236 V | MM_MAX_TT | MM_MAX_SS | MM_MAX_FF | **missed** |
| Quiescent current, full mode | at most 110 uA | 96.3 uA | | | met |
| Quiescent current, eco mode | at most 12 uA (stretch 8 uA) | 10.5 uA | | | met, stretch missed |
| Phase margin, full mode, 0 to 15 mA | at least 45 deg | 48.0 deg | 47.8 deg | 44.0 deg | **missed** at ff_hot, 0 A, 100 pF external |
| Phase margin, eco mode, 0 to 1 mA | at least 45 deg | 47.2 deg | 45.8 deg | 36.9 deg | **missed** at ff_hot, 0 A and 10 uA, 100 pF external |
| Undershoot, 1 to 15 mA in 1 us | at most 80 mV | 73.8 mV | 70.5 mV | 71.9 mV | met |
| PSRR at 100 kHz, 8 mA | at least 26 dB (stretch 34 dB) | 39.8 dB | 38.2 dB | 40.9 dB | met, stretch met |
| Start-up, deviation 150 to 200 us after EN | at most 1 % | 0.053 % | 0.057 % | 0.111 % | met |
| Start-up overshoot | under 5 % | 1.44 % | 4.59 % | 2.88 % | met |
| Bias current 200 us after EN | at least 0.1 uA | 1.11 uA | 0.785 uA | 1.50 uA | met |
| Output step on a MODE change at 1 mA | at most 60 mV | 8.27 mV | 5.26 mV | 11.2 mV | met |
| Model undershoot against the transistors | within 20 % | | | | not built |
| Model self-checks failed | none | | | | not built |

The two phase-margin rows of the project's own configuration, full mode at no load and eco mode at
1 mA, follow from the table above. Every open row is listed with its reason in `signoff/pending`.

## Usage

```
make typical     # the row testbenches at tt, with their figures
make test        # what CI runs: the measurement tests, then signoff run on signoff/noureg.toml
```

`make blocks` runs each block's own testbench at tt. `.ci/run` installs what is missing and runs
`make test`, then prints the open items in `signoff/pending`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 2.2 to 2.7 V | battery |
| VSS | ground | 0 V | substrate ground of the whole macro |
| VOUT | output | 1.2 V, 0 to 15 mA | 100 pF inside, 0 to 100 pF more from the load |
| VREF | input | 1.25 V | reference from the chip, loaded by about 1 uA |
| EN | input | 0 or VIN | high enables; low turns the macro off, pulls GATE to VIN and discharges the soft-start capacitor |
| MODE | input | 0 or VIN | high is full mode (0 to 15 mA), low is eco mode (0 to 1 mA) |

EN and MODE are CMOS levels referred to VIN, with their threshold near VIN/2.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top levels `noureg_loop` and `noureg` |
| `benches/` | ngspice testbenches, and `measure.py`, which takes the row figures from their data |
| `tests/` | tests of `measure.py` on synthetic data in `tests/cases/` (written by `tests/cases/make_cases.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table, design notes and a note on each design failure met |
| `runs/` | the runs that the figures in this file and in `doc/` come from |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending` |
| ngspice | every simulation, called by `signoff` |
| SKY130 PDK | device models, under `$PDK_ROOT` |
| Python 3 | `benches/measure.py` and its tests, standard library only |
| GNU make | the targets above |
