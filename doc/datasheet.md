# Noureg datasheet

Noureg is a 1.2 V low-dropout regulator macro for SKY130 that needs no capacitor outside the chip.
It runs from a 2.2 to 2.7 V microbattery and supplies up to 15 mA to the LNA and PA rails of an
in-stem crop sensor chip. A PMOS pass device is driven by a two-stage error amplifier, whose loop is
compensated by a capacitor from the output into the folding node of the first stage. The 100 pF
output capacitor sits inside the macro. MODE selects full mode (0 to 15 mA) or eco mode (0 to 1 mA at
a tenth of the quiescent current), and EN turns the whole macro off.

The output is set by the 1.25 V reference from the chip and two resistor dividers of one unit
resistor: VOUT = 1.25 V x 0.48 / 0.5 = 1.200 V. The ratio tracks over process and temperature, and
the untrimmed spread comes from the error amplifier's offset (see Limits of this version).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | supply | 2.2 to 2.7 V | battery; only thick-oxide devices see it |
| VSS | ground | 0 V | the macro's one substrate ground |
| VOUT | output | 1.2 V, 0 to 15 mA | 100 pF inside; the load may add 0 to 100 pF |
| VREF | input | 1.25 V | reference from the chip, loaded by about 1 uA |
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
| MODE change | at a load of 1 mA or less |

## Placing the macro

The macro needs no external parts. Route VIN and VSS wide: at 15 mA, 1 Ohm of supply wiring costs
15 mV of headroom, and the characterisation feeds VIN through 1 Ohm. Keep the load's own decoupling
at 100 pF or less, since the loop was designed and checked with 0 and 100 pF at VOUT. More
capacitance lowers the loop's crossover at light load and was not simulated.

Change MODE only while the load is at 1 mA or less. Eco mode regulates up to 1 mA, and the full
mode's larger minimum-load sink and bias come on within a few microseconds of the MODE edge. EN high
starts the bias, and the reference ramps through the soft-start capacitor with a time constant of
6 to 7.4 us, so the output reaches 1 % of its final value 22 to 38 us after EN.

The output noise is high for an RF rail (about 0.24 mVrms from 100 Hz to 100 kHz at 8 mA, an
estimate), because stage 1 runs on about 1 uA. A noise-sensitive LNA should add its own filtering.

## Electrical characteristics

Every figure comes from a simulation, and its source says which: **extracted** is the drawn core
(error amplifier and bias), extracted by Magic with its wiring capacitance, beside the schematic
pass device, dividers and output capacitor; **model** is the real-number model of this macro with
parameters fitted at the same corner. Corners are tt (2.5 V, 27 C), ss_cold (ss, 2.2 V, -40 C, high
R and C) and ff_hot (ff, 2.7 V, 85 C, low R and C). The output rows also run at -40, 27 and 85 C at
each corner. A figure is the worst over the row's loads, modes and external capacitors unless the
condition says otherwise. The runs are in `runs/`.

### Rows of the specification

TABLE_ROWS

### Figures beside the specification

TABLE_FIGURES

## Curves

All curves are from the extracted core at tt (`runs/29-plots.txt`).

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
both modes, EN and the soft start, the output level from VREF and the two divider ratios, load and
line regulation, the loop, the undershoot and recovery of a load step, the MODE change, the
quiescent current and the supply rejection.

The loop is the one that the amplifier's open-loop testbench shows. Stage 1 integrates the input
error into a pass current, Cc's path returns a pass current for each volt that VOUT moves, and the
pass current follows through the gate lag and a short delay into the output capacitance:

    d(command)/dt = a_int (VREFD + offset - k VOUT) - a_der dVOUT/dt + b_int (VIN - VIN0) + b_dir dVIN/dt
    I_pass        = command, delayed by t_d and lagged by the pole w_gate, within 0 and (VIN - VOUT) / R_on
    C dVOUT/dt    = I_pass - I_load - G_floor VOUT

The gains, the gate pole, the delay, the input offset and the amplifier's own current are fitted at
load points (full mode 0, 0.1, 1, 4, 8 and 15 mA, eco mode 0, 0.1 and 1 mA) and interpolated on the
logarithm of the pass current. `model/fit.py` takes them from the block testbenches of one corner
(amplifier open loop, pass device, both dividers, output capacitor, bias start-up), and writes the
parameter file that the model reads (`+parameters=PATH`). The command testbench `model/command.py`
does the whole chain at a corner and leaves the file in its run folder; `make model` runs it at tt.

The model is not a noise or mismatch model, it takes its temperature from the corner of its
parameter file, and its dropout is a plain on-resistance. Below about 100 uA of pass current the
fit is rougher (log error 0.3 to 1 against 0.05 to 0.13 from 1 mA up), so light-load transients in
the model are indicative only.

## Limits of this version

LIMITS_TEXT
