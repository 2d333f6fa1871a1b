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
                          +----------- Cc -------------------------------------------------+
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

The datasheet, for a chip team that places the macro, is `doc/datasheet.md`. It lists every figure
with its limit, its value at each corner, its source (extracted core, model or estimate) and its run,
and shows the main curves.

A real-number SystemVerilog model of the macro (`model/noureg_model.sv`) runs under Verilator. Its
parameters are fitted at each corner from the block testbenches, and a command testbench checks the
model against the specification's limits and its undershoot against the transistors' in the same
run.

## Results

Every figure below comes from the whole sign-off run recorded in
`runs/55-signoff-run-five-corners.txt`, with the core (error amplifier and bias) simulated from its
extracted layout and the pass device, the two dividers and the output capacitor from their
schematics. The extraction carries wiring capacitance and no wiring resistance. signoff's table
labels these rows "on the schematic", because four of the five cells are schematics.
Each entry is the worst case over the row's loads, modes, external capacitors and temperatures at
that corner. The corners are those of the locked limits: tt (2.5 V, 27 C), ss_cold (ss, 2.2 V,
-40 C, high R and C), ff_hot (ff, 2.7 V, 85 C, low R and C), ss_hot (ss, 2.2 V, 85 C, high R and C)
and ff_cold (ff, 2.7 V, -40 C, low R and C). The output rows also run at -40, 27 and 85 C at each
corner. The mismatch rows take 30 fixed-seed samples at tt, ss_cold and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Output, lowest over line, load and mode, typical | at least 1.164 V | 1.1942 V | | | | | met |
| Output, highest over line, load and mode, typical | at most 1.236 V | 1.2013 V | | | | | met |
| Output, lowest over line, load, mode and temperature | at least 1.164 V | 1.1875 V | 1.1835 V | 1.1890 V | 1.1835 V | 1.1890 V | met |
| Output, highest over line, load, mode and temperature | at most 1.236 V | 1.2016 V | 1.2015 V | 1.2017 V | 1.2015 V | 1.2017 V | met |
| Output with mismatch, mean less 3 sigma | at least 1.164 V | 1.1206 V (29 of 30 samples) | 1.1152 V (27 of 30 samples) | 1.1249 V | | | **missed** |
| Output with mismatch, mean plus 3 sigma | at most 1.236 V | 1.3203 V (29 of 30 samples) | 1.3007 V (27 of 30 samples) | 1.3174 V | | | **missed** |
| Quiescent current, full mode | at most 110 uA | 86.1 uA | | | | | met |
| Quiescent current, eco mode | at most 12 uA (stretch 8 uA) | 11.78 uA | | | | | met, stretch missed |
| Phase margin, full mode, 0 to 15 mA | at least 45 deg | 48.5 deg | 49.1 deg | 49.3 deg | **no figure** at 15 mA | **43.2 deg** | **missed** |
| Phase margin, eco mode, 0 to 1 mA | at least 45 deg | 49.4 deg | 49.5 deg | 47.1 deg | 50.8 deg | 46.0 deg | **missed** at the crossings |
| Undershoot, 1 to 15 mA in 1 us | at most 80 mV | 74.6 mV | 68.8 mV | 75.1 mV | **111.8 mV** | 50.3 mV | **missed** |
| PSRR at 100 kHz, 8 mA | at least 26 dB (stretch 34 dB) | 39.2 dB | 36.9 dB | 40.4 dB | 34.9 dB | 41.7 dB | met, stretch met |
| Start-up, deviation 150 to 200 us after EN, no load | at most 1 % | 0.084 % | 0.047 % | 0.139 % | 0.067 % | 0.073 % | met |
| Start-up overshoot | at most 5 % | 0.00 % | 0.31 % | 0.00 % | 0.00 % | 0.00 % | met |
| Bias current 200 us after EN | at least 0.1 uA | 1.115 uA | 0.781 uA | 1.507 uA | 1.132 uA | 1.043 uA | met |
| Output step on a MODE change at 1 mA | at most 60 mV | 15.2 mV | 11.3 mV | 18.8 mV | 12.9 mV | 17.3 mV | met |
| Model undershoot against the transistors (model) | within 20 % | 7.8 % | 3.5 % | 9.6 % | no figure | 5.3 % | **missed** |
| Model self-checks failed (model) | none | 0 | 0 | 0 | no figure | 0 | **missed** |

The project's own configuration adds seven rows, four from the design review and three for a restart:

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, full mode, no load | at least 45 deg | 60.0 deg | 61.1 deg | 55.1 deg | 62.2 deg | 55.7 deg | met |
| Phase margin, eco mode, 1 mA | at least 45 deg | 49.8 deg | 50.8 deg | 48.0 deg | 53.3 deg | 46.0 deg | met |
| Phase margin at 1 mA under mismatch, both modes, 10 samples | at least 45 deg | | | 2 of 20 runs give a figure (48.8 and 50.4 deg) | | | **missed** |
| Restart overshoot, EN low 10 ns to 3 us with the output up, no load | at most 5 % | 0.00 % | 1.55 % | 0.00 % | 0.56 % | 0.00 % | met |
| Restart, deviation 150 to 200 us after EN rises again, no load | at most 1 % | 0.084 % | 0.047 % | 0.139 % | 0.067 % | 0.073 % | met |
| Bias current 200 us after EN rises again | at least 0.1 uA | 1.115 uA | 0.781 uA | 1.507 uA | 1.132 uA | 1.043 uA | met |
| Highest voltage on or across a thin-oxide device | at most 1.95 V | 1.548 V | 1.677 V | 1.453 V | 1.434 V | 1.707 V | met |

The specification binds its rows at the worst corner, so a row missed at one corner is missed. The
undershoot is missed at 85 C: 111.8 mV at ss_hot, and 100.2, 93.4 and 86.5 mV at the crossings
fs_hot, ff_hot_high_rc and sf_hot (`runs/27`, core of commit a7e5797). It is also missed at 85 C
with typical transistors at 2.2 V, slow ones at 2.7 V and fast ones at 2.2 V with 100 pF, which no
run of ours records. The full-mode margin is missed at -40 C and 2.7 V with fast transistors,
43.2 deg at ff_cold, 15 mA and no external capacitor, and with typical and slow ones, which no run
of ours records. At ss_hot and 15 mA the output is 1.187 V, and the loop testbench refuses an output
more than 1 % off, so that point gives no figure and fails the row too. The eco-mode margin holds at
the five corners (46.0 deg at ff_cold, 1 mA) but is missed at the crossings sf_cold and fs_cold
(41.96 deg at worst, `runs/27`) and, with no run of ours to quote, at 0.1 to 0.3 mA with slow
transistors at -40 C and 2.7 V. The model rows give no figure at ss_hot, because the model's fit
stops at its amplifier testbench in full mode at 15 mA, where the amplifier is not at its working
point (VFB 7.8 mV off VREFD). None of these misses has been worked on yet.

The restart rows hold the specification's start-up limits when EN goes low for 10 or 20 ns or for
0.1, 0.3, 1 or 3 us after the output has settled and then high again, in both modes with 0 and
100 pF. The specification sets no least time for EN low.

The two output rows under mismatch print no statistic, because four samples give no figure
(below); their figures above are computed from the other samples of the same run, which draws the
samples of `runs/53`. These two rows and the margin under mismatch stand unmet with three recorded
attempts each and the analysis that shows them out of reach in this architecture.

The model rows compare the model's undershoot for the 1 to 15 mA step with that of the transistor
step run in the same command, at 0 and 100 pF, and count the failed checks of the model's own
testbench (40 at tt, and 38 at the other corners, where the specification sets no quiescent
current). The planted fault that shorts a unit of the feedback divider moves the fitted ratio, and
the model then fails 16 of its checks at tt, ss_cold and ff_hot (`runs/53`). At the five corners
signoff can't judge it, since model_checks gives no figure at ss_hot without the fault; it stands
open in `signoff/pending`.

The figures that have no limit in the specification (dropout, ground current, noise, start-up time,
load release, PSRR against frequency, regulation, area) are in the datasheet, each with its run.

The output spread under mismatch is about 23 to 35 mV a sigma, mostly from the stage 1 mirror, whose
gm is six to eight times the input pair's (`doc/offset.rst`). Three changes of stage 1 that cut it
lost the phase margin (`runs/16`), and a review of them showed why this topology can't close it
(`doc/design_review.rst`, cases V6 to V10). Four samples gave no figure (one at tt, three at
ss_cold): they regulate, but with the output more than 10 % above 1.2 V at 2.2 V and no load, where
`dcreg` refuses to judge a point. The margin under mismatch is missed because the local loop through
the stage 2 replicas turns positive in some samples (4 of 20 runs), and the loop testbench refuses
the samples whose output is more than 1 % off (14 of 20). Every open row is listed with its reason in `signoff/pending`.

Thin-oxide devices sit only on the input pair, its folding sinks and their bias. The oxide testbench
ramps VIN from 0 with EN low, starts the regulator, turns it off and starts it again, at no load.
The testbench does not cover two other states: a VIN ramp with EN tied to VIN, which reached 1.46 V
at ff_hot on the schematic (`runs/13-oxide-check.txt`), and the loaded output, where the pair carries
more current; no run kept here records the tail voltage there.

The crossings of process, supply, temperature and passives were run once outside CI on the extracted
core of commit a7e5797 (`runs/27-crossings.txt`). Two of them, ss_hot and ff_cold, are now corners of
the locked limits and run in CI; `make crossings` runs the other seven, and `signoff/pending` lists
what they miss.

## Layout

![Layout of the core](doc/noureg_core_layout.png)

The core is drawn by `layout/noureg_core.tcl`, a Magic script that places the kit's generator cells
and wires them with explicit paint. Devices sit in rows. Sources and drains drop on metal 1 to metal 2
tracks in the channel below their row, gates rise to the channel above, and metal 3 risers join the
channels of a net. Each group of cells has its own guard ring, tapped on local interconnect so that
metal 1 crosses it. The input pair, the folding sinks, the stage 1 mirror with its cascodes beside
it, and the bias pairs XPB1/XPB2 and XMREF/XNB1 (1:4) are common-centroid arrays with a dummy at each
end. The thin-oxide pair has an n-well of its own on TAIL. The MIM capacitors sit on the left of the
mirror row (XCN1, XCNK), beside the full sink (XCC) and at the end of a bias row (the boost timer's
XCTIM), and no other metal 3 or 4 passes over them.

`signoff/noureg_core.toml` signs the drawn core off on its own, with one row, the bias start-up of
the core alone against a VIN ramp (`benches/corestart.spice`), simulated on the extracted netlist.
The figures below come from the run recorded in `runs/55-signoff-run-five-corners.txt`.

| Check | Result |
|---|---|
| size | 107.8 x 269.5 um |
| DRC, KLayout and Magic | no violation (antenna and density rules not run) |
| LVS | 79 devices and 8 ports match |
| core_start, bias current after the VIN ramp (both modes) | 1.115 uA at tt, 0.781 uA at ss_cold, 1.507 uA at ff_hot, 1.132 uA at ss_hot, 1.043 uA at ff_cold, against at least 0.1 uA |
| planted fault, one XPIN1 unit with its drain on F2 | caught by LVS |

| Net | Extracted wiring capacitance |
|---|---|
| N1 | 58 fF |
| F1 | 36 fF |
| F2 | 67 fF, with the wire to the bottom plate of Cc |
| M2 | 52 fF |
| GATE | 54 fF, of which 32 fF is to VIN, mostly inside XPDIODE |

The MIM capacitors' top-plate contacts cover a fifth of the plate, because Magic extracts metal 4
over the bottom plate as extra capacitance across the capacitor (38 fF on XCN1 at full cover).

Every row of `signoff/noureg.toml` simulates this extraction. When it first replaced the
schematic, the undershoot and the start-up overshoot went over their limits; the note
`doc/failure_core_extracted_n1_load.rst` gives the cause and the fix.

A planted fault in the compensation, Cc landed on F1 instead of F2 in the schematic and the drawn
core (`tests/faults/cc_on_f1.patch`), turned every margin negative where `runs/26` ran it, and
was caught by `pm_full` at tt, ss_cold and ff_hot in `runs/53`. At the five corners `pm_full`
fails without the fault, so signoff can't judge it, and it stands open in `signoff/pending`. The
fault first planned, Rc shorted, raised the margin instead, so Rc was taken out
(`doc/failure_core_series_rc.rst`).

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

`make model` runs the model command testbench at tt: the block testbenches, the fit, the Verilator
build and run of the model's testbench, and the transistor load step. `make records` runs the model's
long records (PSRR against frequency, line transients, a sweep of load steps), `make figures` the
datasheet figures with no limit, and `make plots` the datasheet plots; CI runs none of these.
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
| VREF | input | 1.25 V | reference from the chip, loaded by about 1 uA with EN high and about 2 uA with EN low, when the reference divider's tap is grounded |
| EN | input | 0 or VIN | high enables; low turns the macro off, pulls GATE to VIN and discharges the soft-start capacitor |
| MODE | input | 0 or VIN | high is full mode (0 to 15 mA), low is eco mode (0 to 1 mA) |

EN and MODE are CMOS levels referred to VIN, with their threshold near VIN/2.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top levels `noureg_loop` and `noureg` |
| `benches/` | ngspice testbenches, and `measure.py`, which takes the row figures from their data |
| `layout/` | the core's Magic script and the script that renders its picture |
| `model/` | the real-number model and its testbench, the fit of its parameters, the model command testbench, and the long records |
| `characterise/` | the configuration of the datasheet figures that have no limit (dropout, ground current, noise), run outside CI by `make figures` |
| `tests/` | tests of the measurement code, the fit and the model on inputs in `tests/cases/` (written by the scripts there), and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the regulator and of the drawn core, the locked limits and the open items |
| `crossings/` | the configuration of the crossings, run outside CI by `make crossings` |
| `doc/` | the datasheet, the design review table, design notes, a note on each design failure met, and the plots in `doc/plots/` with the script that draws them |
| `runs/` | the runs that the figures in this file and in `doc/` come from |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending` |
| ngspice | every simulation, called by `signoff` |
| SKY130 PDK | device models and Magic's device generators, under `$PDK_ROOT` |
| Magic | draws the core (`make layout`); signoff also runs its DRC and extraction |
| Netgen | LVS of the core, called by `signoff` |
| KLayout | DRC of the core, called by `signoff`; its Python module (`$PYTHON_EXE`) renders the layout picture |
| Python 3 | `benches/measure.py`, the model's fit and their tests, standard library only |
| Verilator | builds the model and its testbenches (`--binary --timing`), called by the model command testbench and the tests |
| matplotlib | the datasheet plots (`make plots`), from Debian's `python3-matplotlib` under `/usr/bin/python3`; CI does not plot |
| GNU make | the targets above |
