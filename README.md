# Noureg

Noureg is a capless 1.2 V low-dropout regulator macro in SKY130. It runs from a 2.2 to 2.7 V
microbattery and supplies up to 15 mA to the LNA and PA rails of an in-stem crop sensor chip. A PMOS
pass device is driven by a two-stage error amplifier, and the loop is compensated by a capacitor from
the output into the folding node of the first stage (indirect compensation). The 100 pF output
capacitor is inside the macro, and the load may add up to 100 pF more. MODE selects full mode (0 to
15 mA) or eco mode (0 to 1 mA, lower quiescent current).

```
                     +------------------- noureg_core -------------------+
  EN, MODE --------->| bias: beta multiplier, start-up, EN and MODE logic |
                     |                                                    |
  VREFD ------------>| stage 1: PMOS pair,   N1  stage 2: NMOS common     |  GATE   +-------------+
  VFB  ------------->| folded cascode,     ----> source into a PMOS diode |-------->| pass PMOS   |
                     | PMOS mirror                from VIN (K = 12)       |         | VIN to VOUT |
                     |    ^ folding node                                  |         +------+------+
                     +----|-----------------------------------------------+                |
                          +---- Rc ---- Cc ------------------------------------------------+
                                                                                           |
  VREF 1.25 V --> refdiv (x 0.48, soft-start Css) --> VREFD                                +--> VOUT
                                             VFB <-- fbdiv (x 0.5, Cff) <------------------+
                                                     cout 100 pF --------------------------+
```

The core (`noureg_core`) holds the error amplifier and its bias. The pass device, the two dividers and
the output capacitor sit beside it. Stage 2 drives a PMOS diode at GATE that is one unit of the
twelve-unit pass array, so the stage 2 current follows the load and GATE stays referred to VIN. Both
dividers use the same res_high_po unit, so VOUT = 1.25 V x 0.48 / 0.5 = 1.200 V tracks over process
and temperature.

## Results

All figures come from the schematic of every block, with junction areas and the estimated wire loads
that the core carried before it was drawn, and were made by the whole sign-off run recorded in
`runs/12-signoff-run.txt`.
Each entry is the worst case over the row's loads, modes, external capacitors and temperatures at
that corner. Corners are tt (2.5 V, 27 C), ss_cold (ss, 2.2 V, -40 C, high R and C) and ff_hot
(ff, 2.7 V, 85 C, low R and C), and the output rows also run at -40, 27 and 85 C at each corner.
The mismatch rows take 30 fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Output, lowest over line, load and mode | at least 1.164 V | 1.1892 V | 1.1852 V | 1.1908 V | met |
| Output, highest over line, load and mode | at most 1.236 V | 1.2012 V | 1.2011 V | 1.2012 V | met |
| Output with mismatch, mean less 3 sigma | at least 1.164 V | 1.0967 V | 1.0763 V | 1.1078 V | **missed** |
| Output with mismatch, mean plus 3 sigma | at most 1.236 V | 1.2865 V | 1.2950 V | 1.2808 V | **missed** |
| Quiescent current, full mode | at most 110 uA | 94.1 uA | | | met |
| Quiescent current, eco mode | at most 12 uA (stretch 8 uA) | 10.4 uA | | | met, stretch missed |
| Phase margin, full mode, 0 to 15 mA | at least 45 deg | 47.9 deg | 48.6 deg | 48.9 deg | met |
| Phase margin, eco mode, 0 to 1 mA | at least 45 deg | 48.9 deg | 47.3 deg | 42.0 deg | **missed** at ff_hot, 0 A, 100 pF external |
| Undershoot, 1 to 15 mA in 1 us | at most 80 mV | 77.8 mV | 71.1 mV | 78.6 mV | met |
| PSRR at 100 kHz, 8 mA | at least 26 dB (stretch 34 dB) | 40.4 dB | 38.2 dB | 41.8 dB | met, stretch met |
| Start-up, deviation 150 to 200 us after EN | at most 1 % | 0.051 % | 0.055 % | 0.104 % | met |
| Start-up overshoot | under 5 % | 4.32 % | 4.13 % | 4.31 % | met |
| Bias current 200 us after EN | at least 0.1 uA | 1.11 uA | 0.785 uA | 1.50 uA | met |
| Output step on a MODE change at 1 mA | at most 60 mV | 8.72 mV | 5.36 mV | 12.2 mV | met |
| Model undershoot against the transistors | within 20 % | | | | not built |
| Model self-checks failed | none | | | | not built |

The output spread under mismatch is about 30 mV a sigma, mostly from the stage 1 mirror, whose gm
is six to eight times the input pair's. The project's own configuration adds two margin rows from
the design review, full mode at no load (53.8 deg worst, at ff_hot) and eco mode at 1 mA (47.7 deg
worst, at ff_hot), and both are met. Every open row is listed with its reason in `signoff/pending`.

Thin-oxide devices sit only on the input pair, its folding sinks and their bias. The oxide testbench
ramps VIN from 0 with EN low, starts the regulator, turns it off and starts it again, at no load.
The highest voltage on a terminal of those devices, or across two terminals of one, is 1.55 V at
tt, 1.67 V at ss_cold and 1.79 V at ff_hot, against the 1.95 V bound of the project's row
`thin_oxide_max` (`runs/25-oxide-corners.txt`). The worst case is the pair's tail in eco mode at
ff_hot, when EN rises again while VOUT is still up. The testbench does not cover two other states:
a VIN ramp with EN tied to VIN, which reached 1.46 V at ff_hot (`runs/13-oxide-check.txt`), and the
loaded output, where the tail sits at 1.81 V at ss_cold and 15 mA.

## Layout

![Layout of the core](doc/noureg_core_layout.png)

The core is drawn by `layout/noureg_core.tcl`, a Magic script that places the kit's generator cells
and wires them with explicit paint. Devices sit in rows. Sources and drains drop on metal 1 to metal 2
tracks in the channel below their row, gates rise to the channel above, and metal 3 risers join the
channels of a net. Each group of cells has its own guard ring, tapped on local interconnect so that
metal 1 crosses it. The input pair, the folding sinks, the stage 1 mirror with its cascodes beside
it, and the bias pairs XPB1/XPB2 and XMREF/XNB1 (1:4) are common-centroid arrays with a dummy at each
end. The thin-oxide pair has an n-well of its own on TAIL. The MIM capacitors sit on the left of the
mirror row (XCN1, XCNK) and beside the full sink (XCC), and no other metal 3 or 4 passes over them.

`signoff/noureg_core.toml` signs the drawn core off on its own, with one row, the bias start-up of
the core alone against a VIN ramp (`benches/corestart.spice`), simulated on the extracted netlist.
The figures below come from the run recorded in `runs/20-core-layout.txt`.

| Check | Result |
|---|---|
| size | 107.8 x 250.3 um |
| DRC, KLayout and Magic | no violation |
| LVS | 69 devices and 8 ports match |
| core_start, bias current after the VIN ramp (both modes) | 1.115 uA at tt, 0.781 uA at ss_cold, 1.507 uA at ff_hot, against at least 0.1 uA |
| planted fault, one XPIN1 unit with its drain on F2 | caught by LVS |

| Net | Extracted capacitance |
|---|---|
| N1 | 59 fF |
| F1 | 37 fF |
| F2 | 41 fF |
| M2 | 53 fF |
| GATE | 56 fF, of which 34 fF is to VIN, mostly inside XPDIODE |

The schematic's bias current is 1.115, 0.785 and 1.500 uA at the same corners. The MIM capacitors'
top-plate contacts cover a fifth of the plate, because Magic extracts metal 4 over the bottom plate as
extra capacitance across the capacitor (38 fF on XCN1 at full cover).

The rows of the regulator still simulate the core's schematic. With the extracted core in its place
(`runs/21-rows-on-extracted-core.txt`), the phase margins stay as they are or improve, but the
undershoot reaches 84.5 mV at ff_hot with 100 pF (limit 80 mV) and the start-up overshoot 5.11 % at
tt in eco mode with 100 pF (limit 5 %). N1 is the sensitive node there, at about 0.09 mV of undershoot
for each fF.

A new netlist is drawn by editing the tables at the top of the script. Each device line gives the
total width and length of the schematic, the fingers drawn, the units for its array, and its drain,
gate and source. Resistors and capacitors have tables of their own. The floorplan lists the rows from
the bottom, each as groups of cells with the net of their well or substrate, and a `d` in a group is
a dummy. For example, a source resistor under each mirror device is a line in the resistor table and
a group in a row, and its nets are those of the new schematic. The wiring follows from the pins that
the script reads off the placed cells.

## Usage

```
make typical     # the row testbenches at tt, with their figures
make layout      # the core's GDS, build/layout/noureg_core.gds
make render      # the picture of the layout, doc/noureg_core_layout.png
make test        # what CI runs: the measurement tests, the layout, then signoff run on each configuration
```

`make blocks` runs each block's own testbench at tt. `make crossings` runs the block testbenches and
the short row testbenches (loop, startup, step) at the crossings of process, supply, temperature and
passives in `crossings/noureg_crossings.toml`, which holds them to the specification's limits. It is
kept out of `signoff/`, so CI does not run it. `.ci/run` installs what is missing and runs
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
| `layout/` | the core's Magic script and the script that renders its picture |
| `tests/` | tests of `measure.py` on synthetic data in `tests/cases/` (written by `tests/cases/make_cases.py`), and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the regulator and of the drawn core, the locked limits and the open items |
| `crossings/` | the configuration of the crossings, run outside CI by `make crossings` |
| `doc/` | the design review table, design notes and a note on each design failure met |
| `runs/` | the runs that the figures in this file and in `doc/` come from |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending` |
| ngspice | every simulation, called by `signoff` |
| SKY130 PDK | device models and Magic's device generators, under `$PDK_ROOT` |
| Magic | draws the core (`make layout`) |
| KLayout | its Python module (`$PYTHON_EXE`) renders the layout picture |
| Python 3 | `benches/measure.py` and its tests, standard library only |
| GNU make | the targets above |
