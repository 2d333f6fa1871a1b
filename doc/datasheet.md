# Noureg datasheet

Noureg is a 1.2 V low-dropout regulator macro for SKY130 that needs no capacitor outside the chip.
It runs from a 2.2 to 2.7 V microbattery and supplies up to 15 mA to the LNA and PA rails of an
in-stem crop sensor chip. A PMOS pass device is driven by a two-stage error amplifier, whose loop is
compensated by a capacitor from the output into the folding node of the first stage. The 100 pF
output capacitor sits inside the macro. MODE selects full mode (0 to 15 mA) or eco mode (0 to 1 mA at
about a seventh of the quiescent current), and EN turns the whole macro off.

The output is set by the 1.25 V reference from the chip and two resistor dividers of one unit
resistor: VOUT = 1.25 V x 0.48 / 0.5 = 1.200 V. The ratio tracks over process and temperature, and
the untrimmed spread comes from the error amplifier's offset (see Limits of this version).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 2.2 to 2.7 V | battery; only thick-oxide devices see it |
| VSS | ground | 0 V | the macro's one substrate ground |
| VOUT | output | 1.2 V, 0 to 15 mA | 100 pF inside; the load may add 0 to 100 pF |
| VREF | input | 1.25 V | reference from the chip, loaded by about 1 uA with EN high and about 2 uA with EN low, when the reference divider's tap is grounded |
| EN | input | 0 or VIN | high enables; low turns the macro off, pulls the pass gate to VIN and discharges the soft-start capacitor |
| MODE | input | 0 or VIN | high is full mode, low is eco mode |

EN and MODE are CMOS levels referred to VIN, with the threshold near VIN/2, so they can be driven
from the battery domain without a level shifter. They must not be left floating.

## Operating conditions

| Condition | Range |
|---|---|
| Input, VIN | 2.2 to 2.7 V |
| Temperature | -40 to 85 C |
| Load, full mode | 0 to 15 mA |
| Load, eco mode | 0 to 1 mA |
| Capacitance added at VOUT by the load | 0 to 100 pF |
| Reference, VREF | 1.25 V from a source of about 1 kOhm or less |
| MODE change | at a load of 1 mA |
| Power-up | VIN in range before EN rises, or EN tied to VIN with VREF rising together with VIN, never ahead of it |

## Placing the macro

The macro needs no external parts. Route VIN and VSS wide: at 15 mA, 1 Ohm of supply wiring costs
15 mV of headroom, and the characterisation feeds VIN through 1 Ohm. Keep the load's own decoupling
at 100 pF or less, since the loop was designed and checked with 0 and 100 pF at VOUT. More
capacitance lowers the loop's crossover at light load and was not simulated.

Change MODE at a load of 1 mA, where the specification sets the step and eco mode still regulates.
There a change either way moves the output by at most 18.8 mV (`runs/55`). At lighter loads, down to
no load, a MODE change moves the output by more than 60 mV: going to eco mode drops the full-mode
minimum-load sink while the pass device still carries its current. No run of ours records a figure
for it.

Power up with VIN in range before EN rises; the start-up rows are characterised so. EN high starts
the bias, and the reference ramps through the soft-start capacitor with a time constant of 4.8 to
7.4 us at tt, ss_cold and ff_hot (`runs/36`), so the output reaches 1 % of its final value 21 to
40 us after EN (`runs/55`). The start-up rows are at no load. Under load the output settles at its
static level, which the output rows bound: at 15 mA, 2.2 V and 85 C with slow transistors (ss_hot)
that is 1.187 V, more than 1 % below 1.2 V (`runs/55`).

EN may instead be tied to VIN if VREF rises together with VIN, as a reference on the same battery
does. With EN tied to VIN the reference must not lead VIN: if VREF is already at 1.25 V when VIN
ramps, the soft-start capacitor charges before the loop wakes, and the output overshoots by more
than 5 % at ff_hot. That case was seen in scratch runs of a review of the restart; no run of ours
records a figure for it, and the start-up rows do not cover a start with EN tied to VIN.

EN low turns the bias, the pass device and the minimum-load sinks off and empties the soft-start
capacitor. The output is not discharged: it is left to the load and the feedback divider (about
1.15 MOhm), so at no load it decays over some hundreds of microseconds. EN may be low for any time.
When it rises with the output still up, the output falls through the minimum-load sink until the
restarted soft start meets it, and then rises with the ramp. For EN low 10 ns to 3 us this restart
overshoots by 1.55 % at worst and is within 1 % 18 to 41 us after EN (`runs/55`).

The output noise is high for an RF rail (about 0.24 mVrms from 100 Hz to 100 kHz at 8 mA, an
estimate from `.noise` in `runs/51`), because stage 1 runs on about 1 uA. A noise-sensitive LNA
should add its own filtering.

## Electrical characteristics

Every figure comes from a simulation, and its source says which: **extracted** is the drawn core
(error amplifier and bias), extracted by Magic with its wiring capacitance, beside the schematic
pass device, dividers and output capacitor; **model** is the real-number model of this macro with
parameters fitted at the same corner. The corners are those of the locked limits: tt (2.5 V, 27 C),
ss_cold (ss, 2.2 V, -40 C, high R and C), ff_hot (ff, 2.7 V, 85 C, low R and C), ss_hot (ss, 2.2 V,
85 C, high R and C) and ff_cold (ff, 2.7 V, -40 C, low R and C). The output rows also run at -40, 27
and 85 C at each corner. A figure is the worst over the row's loads, modes and external capacitors unless the
condition says otherwise. The runs are in `runs/`.

### Rows of the specification

| Figure | Condition | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Output, lowest | line, load and mode, 27 C | at least 1.164 V | 1.1942 V | | | | | extracted | runs/55 |
| Output, highest | line, load and mode, 27 C | at most 1.236 V | 1.2013 V | | | | | extracted | runs/55 |
| Output, lowest | line, load, mode, -40 to 85 C | at least 1.164 V | 1.1875 V | 1.1835 V | 1.1890 V | 1.1835 V | 1.1890 V | extracted | runs/55 |
| Output, highest | line, load, mode, -40 to 85 C | at most 1.236 V | 1.2016 V | 1.2015 V | 1.2017 V | 1.2015 V | 1.2017 V | extracted | runs/55 |
| Output, mean less 3 sigma | mismatch, 30 samples, untrimmed | at least 1.164 V | **1.1206 V** (29 of 30) | **1.1152 V** (27 of 30) | **1.1249 V** | | | extracted | runs/55 |
| Output, mean plus 3 sigma | mismatch, 30 samples, untrimmed | at most 1.236 V | **1.3203 V** (29 of 30) | **1.3007 V** (27 of 30) | **1.3174 V** | | | extracted | runs/55 |
| Quiescent current, full mode | no load | at most 110 uA | 86.06 uA | | | | | extracted | runs/55 |
| Quiescent current, eco mode | no load | at most 12 uA | 11.78 uA | | | | | extracted | runs/55 |
| Quiescent current, eco mode (stretch) | no load | at most 8 uA | **11.78 uA** | | | | | extracted | runs/55 |
| Phase margin, full mode | 0 to 15 mA, 0 and 100 pF | at least 45 deg | 48.5 deg | 49.1 deg | 49.3 deg | **no figure** at 15 mA (54.3 deg from 0 to 5 mA) | **43.2 deg** | extracted | runs/55 |
| Phase margin, eco mode | 0 to 1 mA, 0 and 100 pF | at least 45 deg | 49.4 deg | 49.5 deg | 47.1 deg | 50.8 deg | 46.0 deg | extracted | runs/55 |
| Undershoot | 1 to 15 mA in 1 us, full mode, 0 and 100 pF | at most 80 mV | 74.6 mV | 68.8 mV | 75.1 mV | **111.8 mV** | 50.3 mV | extracted | runs/55 |
| PSRR at 100 kHz | 8 mA, full mode | at least 26 dB (stretch 34 dB) | 39.2 dB | 36.9 dB | 40.4 dB | 34.9 dB | 41.7 dB | extracted | runs/55 |
| Start-up, deviation from 1.2 V | 150 to 200 us after EN, no load, both modes | at most 1 % | 0.084 % | 0.047 % | 0.139 % | 0.067 % | 0.073 % | extracted | runs/55 |
| Start-up overshoot | both modes, 0 and 100 pF | at most 5 % | 0.00 % | 0.31 % | 0.00 % | 0.00 % | 0.00 % | extracted | runs/55 |
| Bias current after start-up | 200 us after EN | at least 0.1 uA | 1.115 uA | 0.781 uA | 1.507 uA | 1.132 uA | 1.043 uA | extracted | runs/55 |
| Output step on a MODE change | 1 mA, either way, 0 and 100 pF | at most 60 mV | 15.2 mV | 11.3 mV | 18.8 mV | 12.9 mV | 17.3 mV | extracted | runs/55 |
| Model undershoot against the transistors | same step, worst of 0 and 100 pF | within 20 % | 7.8 % | 3.5 % | 9.6 % | **no figure** | 5.3 % | model | runs/55 |
| Model self-checks failed | 40 checks at tt, 38 elsewhere | none | 0 | 0 | 0 | **no figure** | 0 | model | runs/55 |
| Phase margin, full mode, no load | 0 and 100 pF (design review) | at least 45 deg | 60.0 deg | 61.1 deg | 55.1 deg | 62.2 deg | 55.7 deg | extracted | runs/55 |
| Phase margin, eco mode, 1 mA | 0 and 100 pF (design review) | at least 45 deg | 49.8 deg | 50.8 deg | 48.0 deg | 53.3 deg | 46.0 deg | extracted | runs/55 |
| Phase margin under mismatch | 1 mA, both modes, 10 samples, ff_hot only (design review) | at least 45 deg | | | **2 of 20 runs give a figure**, 48.8 and 50.4 deg | | | extracted | runs/55 |
| Restart overshoot | EN low 10 ns to 3 us with the output up, no load, both modes, 0 and 100 pF | at most 5 % | 0.00 % | 1.55 % | 0.00 % | 0.56 % | 0.00 % | extracted | runs/55 |
| Restart, deviation from 1.2 V | 150 to 200 us after EN rises again, no load | at most 1 % | 0.084 % | 0.047 % | 0.139 % | 0.067 % | 0.073 % | extracted | runs/55 |
| Bias current after a restart | 200 us after EN rises again | at least 0.1 uA | 1.115 uA | 0.781 uA | 1.507 uA | 1.132 uA | 1.043 uA | extracted | runs/55 |
| Thin-oxide device voltage | VIN ramp, EN toggling, start-up | at most 1.95 V | 1.548 V | 1.677 V | 1.453 V | 1.434 V | 1.707 V | extracted | runs/55 |

Figures in bold miss their limit. The specification binds its rows at the worst corner, so a row
missed at one corner is missed:

- Undershoot: missed at 85 C, 111.8 mV at ss_hot. It is also missed at 85 C at the crossings
  fs_hot (100.2 mV), ff_hot with high R and C (93.4 mV) and sf_hot (86.5 mV), all with 100 pF
  (`runs/27`, core of commit a7e5797), and with typical transistors at 2.2 V, slow ones at 2.7 V
  and fast ones at 2.2 V and 100 pF, which no run of ours records.
- Phase margin, full mode: missed at -40 C and 2.7 V with typical, slow and fast transistors,
  43.2 deg at ff_cold (15 mA, no external capacitor); only ff_cold has a run of ours. At ss_hot and
  15 mA the output is 1.187 V and the loop testbench refuses an output more than 1 % off, so the
  row has no figure there.
- Phase margin, eco mode: met at the five corners above, but missed at -40 C and 2.7 V with slow
  transistors (0.1 to 0.3 mA, no run of ours), and at the crossings sf_cold and fs_cold at 2.2 V
  (41.96 and 42.80 deg, `runs/27`).
- The model rows give no figure at ss_hot: the model's fit stops at its amplifier testbench in full
  mode at 15 mA, where the amplifier is not at its working point (VFB 7.8 mV off VREFD).

The two output rows under mismatch and the margin under mismatch have three recorded attempts each
and stand open (see Limits of this version). In the whole run of `runs/55` the mismatch rows print
no statistic, because four samples (one at tt, three at ss_cold) regulate more than 10 % high at
2.2 V and no load and give no figure; the statistics above are computed from the other samples of
that run, which are those of `runs/53`.

### Figures beside the specification

| Figure | Condition | tt | ss_cold | ff_hot | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Dropout, VIN - VOUT where VOUT is 2 % below its nominal | 15 mA, full mode | 851 mV | 775 mV | 934 mV | | | extracted | runs/51 |
| Output at VIN 2.2 V | 15 mA, full mode | 1.1946 V | 1.1957 V | 1.1906 V | | | extracted | runs/51 |
| Ground current (VIN current less load) | full mode, no load / 15 mA | 86.1 / 1421 uA | 60.0 / 1473 uA | 114.5 / 1404 uA | | | extracted | runs/51 |
| Ground current | eco mode, no load / 1 mA | 11.8 / 113.6 uA | 8.5 / 117.6 uA | 15.7 / 113.6 uA | | | extracted | runs/51 |
| Overshoot on load release | 15 to 1 mA in 1 us, worst of 0 and 100 pF | 80.9 mV | 78.0 mV | 81.2 mV | 115.2 mV | 53.0 mV | extracted | runs/55 |
| Start-up time, EN to within 1 % | no load, both modes, 0 and 100 pF | 28.2 to 31.6 us | 28.6 to 34.7 us | 22.2 to 23.4 us | 36.7 to 40.0 us | 20.9 to 23.4 us | extracted | runs/55 |
| Restart time, EN to within 1 % | EN low 10 ns to 3 us with the output up, as above | 25.0 to 31.1 us | 28.3 to 35.7 us | 20.4 to 24.1 us | 23.8 to 40.4 us | 18.2 to 22.8 us | extracted | runs/55 |
| Soft-start time constant | reference divider and Css | 6.05 us | 7.40 us | 4.78 us | | | extracted (block) | runs/36 |
| Output noise, estimate from .noise | 8 mA, full mode, 100 Hz to 100 kHz | 239 uVrms | 233 uVrms | 242 uVrms | | | extracted | runs/51 |
| Output noise, estimate from .noise | no load, eco mode, 10 Hz to 1 MHz | 686 uVrms | 635 uVrms | 739 uVrms | | | extracted | runs/51 |
| Noise density, estimate from .noise | 8 mA, full mode, at 1 kHz / 100 kHz | 2.41 / 0.435 uV/rtHz | 2.37 / 0.418 uV/rtHz | 2.43 / 0.443 uV/rtHz | | | extracted | runs/51 |
| PSRR | 8 mA, full mode, at 1 kHz / 100 kHz / 1 MHz | 47.0 / 39.2 / 20.3 dB | | | | | extracted | runs/50 |
| PSRR | 8 mA, full mode, at 1 kHz / 100 kHz / 1 MHz | 46.9 / 38.7 / 19.6 dB | | | | | model | runs/35 |
| Load regulation | no load to top load, 2.5 V, full / eco mode | 0.208 / 0.945 mV/mA | | | | | extracted | runs/50 |
| Line regulation | 2.2 to 2.7 V, full mode, no load / 15 mA | 1.91 / 8.83 mV/V | | | | | extracted | runs/50 |
| Line regulation | 2.2 to 2.7 V, eco mode, no load / 1 mA | 1.67 / 2.28 mV/V | | | | | extracted | runs/50 |
| Line transient | 2.2 to 2.7 V in 1 us, full mode, 1 / 15 mA | 15.7 / 12.3 mV | | | | | model | runs/35 |
| Unity-gain frequency and margin | full mode, no load, 0 / 100 pF | 1.49 MHz, 60.0 deg / 0.76 MHz, 62.7 deg | | | | | extracted | runs/50 |
| Unity-gain frequency and margin | full mode, 15 mA, 0 / 100 pF | 30.2 MHz, 48.5 deg / 17.0 MHz, 57.4 deg | | | | | extracted | runs/50 |
| Unity-gain frequency and margin | eco mode, no load, 0 / 100 pF | 150 kHz, 64.9 deg / 79 kHz, 56.4 deg | | | | | extracted | runs/50 |
| Unity-gain frequency and margin | eco mode, 1 mA, 0 / 100 pF | 11.0 MHz, 49.8 deg / 5.9 MHz, 59.6 deg | | | | | extracted | runs/50 |
| Undershoot | 1 to 15 mA in 1 us, 0 / 100 pF | 65.6 / 73.0 mV | 61.6 / 66.8 mV | 66.9 / 75.7 mV | no figure | 42.8 / 48.3 mV | model | runs/55 |
| Undershoot, beside the model's | same step, 0 / 100 pF | 71.1 / 74.6 mV | 63.8 / 68.8 mV | 74.0 / 75.1 mV | | 45.2 / 50.3 mV | extracted | runs/55 |
| Undershoot, larger steps | 1 to 15 mA in 100 ns / 0 to 15 mA in 1 us, no external C | 330 / 351 mV | | | | | model | runs/35 |
| PSRR at 100 kHz | 8 mA, full mode | 39.0 dB | 36.4 dB | 40.5 dB | no figure | 41.6 dB | model | runs/55 |
| Quiescent current, full / eco mode | no load | 86.1 / 11.79 uA | 60.1 / 8.50 uA | 114.6 / 15.76 uA | no figure | 85.0 / 11.61 uA | model | runs/55 |
| Area of the drawn core | bounding box, 107.8 x 269.5 um | 0.029 mm2 | | | | | layout | runs/55 |
| Area of the macro | estimate, see below | about 0.14 mm2 | | | | | estimate | |

The runs of `runs/36`, `runs/50` and `runs/51` were made at tt, ss_cold and ff_hot only, before the
locked limits added ss_hot and ff_cold, so their figures have none at those two corners.

The macro's area is an estimate from the cell netlists, since only the core is drawn: the core
(29,000 um2), 55 output capacitor units of 30 x 30 um at a 32 um pitch (56,300 um2), 16 soft-start
units of 25 x 25 um (11,700 um2), the 49 resistor units and two Cff capacitors of the dividers
(about 11,000 um2), and twelve pass device units with their guard rings (about 7,000 um2), which
add to about 115,000 um2, and a fifth more for wiring.

## Curves

All curves are from the extracted core at tt (`runs/50-plots.txt`). The last one sets the model
against the transistor step that its command ran at the same corner.

| | |
|---|---|
| ![Load regulation](plots/load_regulation.png) | ![Line regulation](plots/line_regulation.png) |
| ![Loop gain, full mode](plots/loop_full.png) | ![Loop gain, eco mode](plots/loop_eco.png) |
| ![Load step](plots/load_step.png) | ![Start-up](plots/startup.png) |
| ![PSRR](plots/psrr.png) | ![Model against transistors](plots/model_step.png) |

![Layout of the core](noureg_core_layout.png)

## Real-number model

`model/noureg_model.sv` is a real-number SystemVerilog model of the macro for chip simulations. Its
pins are real values (VIN, VSS, EN, MODE, VREF, VOUT, and the load current and capacitance as
inputs), and it advances by a fixed step of 100 ps on each rising edge of its clock input. It covers
both modes, EN and the soft start (from rest and with the output still up), the output level from
VREF and the two divider ratios, load and line regulation, the loop, the undershoot and recovery of
a load step, the MODE change, the quiescent current and the supply rejection.

The loop is the one that the amplifier's open-loop testbench shows. Stage 1 integrates the input
error into a pass current, Cc's path returns a pass current for each volt that VOUT moves, and the
pass current follows through the gate lag and a short delay into the output capacitance:

    d(command)/dt = a_int (VREFD + offset - k VOUT) - a_der dVOUT/dt + b_int (VIN - VIN0) + b_dir dVIN/dt
    I_pass        = command, delayed by t_d and lagged by the pole w_gate, within 0 and (VIN - VOUT) / R_on
    C dVOUT/dt    = I_pass - I_load - G_floor VOUT

At DC the output is (VREFD + offset + (b_int / a_int) (VIN - VIN0)) / k, so the divider ratios set
its level and b_int / a_int its line regulation. VREFD follows 0.48 VREF through the soft-start time
constant. The model is enabled while EN is above VIN/2 and VIN is above the level at which the bias
core starts in its block testbench (about 1.27 V at tt, `runs/36`). With EN low the pass device is off, the
minimum-load sink G_floor is off with the bias, and only the feedback divider discharges the output.

The gains, the gate pole, the delay, the input offset and the amplifier's own current are fitted at
load points (full mode 0, 0.1, 1, 4, 8 and 15 mA, eco mode 0, 0.1 and 1 mA) and interpolated on the
logarithm of the pass current. The supply gains go between points as their ratios to the loop gains,
so that the line regulation runs straight from point to point. `model/fit.py` takes them from the block testbenches of one corner
(amplifier open loop, pass device, both dividers, output capacitor, bias start-up), and writes the
parameter file that the model reads (`+parameters=PATH`). The command testbench `model/command.py`
does the whole chain at a corner and leaves the file in its run folder; `make model` runs it at tt.

The model is not a noise or mismatch model, it takes its temperature from the corner of its
parameter file, and its dropout is a plain on-resistance. Near the loop's crossover the fit's rms log error
is 0.02 to 0.05 from 1 mA up and 0.09 to 0.18 below (about 1.6 dB and 10 deg at worst, eco mode at
no load; `runs/50`), so light-load transients in the model are indicative only.

## Limits of this version

Three rows of the specification stand unmet with three recorded attempts each and the analysis that
shows them out of reach in this architecture:

- The output spread under mismatch is about 23 to 35 mV a sigma, untrimmed, against the 36 mV that
  the 3 % window leaves at 3 sigma. Most of it comes from the stage 1 mirror, which carries six to
  eight times the input pair's transconductance in weak inversion (`doc/offset.rst`). The attempts
  of `runs/16` cut it to 6 to 13 mV and lost the phase margin; design review cases V6 to V10 show
  why. A trim, which later work adds, or a changed stage 1 closes it.
- The margin under mismatch at 1 mA, ff_hot: the local loop through the stage 2 replicas passes a
  gain of 1 in half of the samples (design review, case V8; `runs/17`). A load step under mismatch
  regulates without ringing in every sample (`runs/28`).

Four more are missed at the corners ss_hot and ff_cold, and at the crossings, with no attempt made
yet (see Rows of the specification above): the undershoot at 85 C (111.8 mV at ss_hot), the
full-mode margin at -40 C and 2.7 V (43.2 deg at ff_cold) and at ss_hot and 15 mA (no figure), the
eco-mode margin at -40 C (41.96 deg at the crossing sf_cold, `runs/27`), and the two model rows,
which give no figure at ss_hot.

Beside the specification, the macro misses the eco quiescent current stretch goal (11.8 against
8 uA), the dropout is 0.78 to 0.93 V because stage 2 runs out of drive before the pass device leaves
saturation, and the output noise estimate is high for an RF rail. `signoff/pending` lists every open
row and the stretch goal.
