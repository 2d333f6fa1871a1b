// Noureg model records: supply rejection against frequency, line transients and load steps
//
// Runs the real-number model through one record, chosen by +record=psrr, line or steps, and writes
// its table to +output=PATH: a header line, then one row of measured amplitudes or levels in volts for
// each case. model/records.py takes the figures (dB, mV) from them and judges them. The regulator
// starts from EN, as in the transistor benches, before each load step and before each set of ripple
// frequencies or line events.

`timescale 1ns / 1ps

// The bench and the model step in sequence inside one clocked process, as a discrete-time model does.
/* verilator lint_off BLKSEQ */

module noureg_records;

  localparam real TIME_STEP = 100e-12;
  localparam real LOW_SUPPLY = 2.2;
  localparam real HIGH_SUPPLY = 2.7;
  localparam real REFERENCE = 1.25;
  localparam real EXTERNAL_CAPACITANCE = 100e-12;
  localparam real PI = 3.141592653589793;

  // supply rejection
  localparam real RIPPLE = 10e-3;
  localparam real RIPPLE_LOAD = 8e-3;
  localparam real RIPPLE_SETTLE = 100e-6;
  localparam real RIPPLE_WINDOW = 200e-6;

  // line transients
  localparam real LINE_HOLD = 200e-6;
  localparam real FINAL_SPAN = 10e-6;
  localparam real SETTLE_BAND = 1e-3;
  localparam int  TRACE_DECIMATION = 100;

  // load steps
  localparam real STEP_HOLD = 40e-6;
  localparam real RELEASE_HOLD = 50e-6;
  localparam real LEVEL_SPAN = 5e-6;

  logic clock;
  real  vin;
  real  en;
  real  mode;
  real  load_current;
  real  load_capacitance;
  real  vout;
  /* verilator lint_off UNUSEDSIGNAL */
  real  supply_current;  // no record reads it
  /* verilator lint_on UNUSEDSIGNAL */
  real  supply_voltage;
  string output_path;

  noureg_model #(.TIME_STEP(TIME_STEP)) model (
    .clock, .vin, .vss(0.0), .en, .mode, .vref(REFERENCE), .load_current, .load_capacitance, .vout,
    .supply_current
  );

  initial clock = 1'b0;
  always #(TIME_STEP * 0.5e9) clock = ~clock;

  // Watching VOUT

  bit  watching = 0;
  real lowest;
  real highest;
  real total;
  real samples;

  // VOUT every TRACE_DECIMATION steps, for the settling time
  bit  tracing = 0;
  int  trace_phase;
  real trace [$];

  // The ripple's phase counts steps, so that a window of whole periods holds a whole number of steps.
  bit  rippling = 0;
  real ripple_frequency;
  longint ripple_step;
  longint transform_left;
  real transform_base;
  real vin_in_phase;
  real vin_quadrature;
  real vout_in_phase;
  real vout_quadrature;

  always @(negedge clock) begin
    real phase;
    if (watching) begin
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
      total += vout;
      samples += 1.0;
    end
    if (tracing) begin
      if (trace_phase == 0) trace.push_back(vout);
      trace_phase = (trace_phase + 1) % TRACE_DECIMATION;
    end
    if (rippling) begin
      phase = 2.0 * PI * ripple_frequency * real'(ripple_step) * TIME_STEP;
      vin = supply_voltage + RIPPLE * $sin(phase);
      en = vin;
      mode = vin;
      if (transform_left > 0) begin
        vin_in_phase += (vin - supply_voltage) * $sin(phase);
        vin_quadrature += (vin - supply_voltage) * $cos(phase);
        vout_in_phase += (vout - transform_base) * $sin(phase);
        vout_quadrature += (vout - transform_base) * $cos(phase);
        transform_left--;
      end
      ripple_step++;
    end
  end

  task automatic watch();
    lowest = 1e9;
    highest = -1e9;
    total = 0.0;
    samples = 0.0;
    watching = 1;
  endtask

  task automatic stop_watching();
    watching = 0;
  endtask

  task automatic wait_for(real seconds);
    /* verilator lint_off ZERODLY */
    #(seconds * 1e9);
    /* verilator lint_on ZERODLY */
  endtask

  // VOUT's mean over the span
  task automatic level(real seconds, output real mean);
    watch();
    wait_for(seconds);
    stop_watching();
    mean = total / samples;
  endtask

  // Straight ramps in steps of 1 ns. EN, and MODE in full mode, follow VIN as pins tied to it do.
  task automatic ramp_load(real target, real seconds);
    real start = load_current;
    int  steps = int'(seconds / 1e-9);
    for (int step = 1; step <= steps; step++) begin
      load_current = start + (target - start) * step / steps;
      #1;
    end
  endtask

  task automatic ramp_supply(real target, real seconds, bit full);
    real start = vin;
    int  steps = int'(seconds / 1e-9);
    for (int step = 1; step <= steps; step++) begin
      vin = start + (target - start) * step / steps;
      en = vin;
      mode = full ? vin : 0.0;
      #1;
    end
  endtask

  // EN low for 10 us, then high, and 200 us to settle; the load ramps in once the output is up.
  task automatic start(real supply, bit full, real load, real capacitance);
    rippling = 0;
    vin = supply;
    en = 0.0;
    mode = full ? supply : 0.0;
    load_current = 0.0;
    load_capacitance = capacitance;
    wait_for(10e-6);
    en = vin;
    wait_for(160e-6);
    ramp_load(load, 10e-6);
    wait_for(30e-6);
  endtask

  // Output table

  int table_file;

  task automatic open_table(string path, string header);
    table_file = $fopen(path, "w");
    if (table_file == 0) $fatal(1, "noureg_records: can't write the table %s", path);
    $fwrite(table_file, "%s\n", header);
    $fflush(table_file);
  endtask

  task automatic write_row(string row);
    $fwrite(table_file, "%s\n", row);
    $fflush(table_file);
  endtask

  // Supply rejection

  // The settle and the window each take whole periods, so every frequency's ripple starts and ends at
  // phase 0 and VIN has no jump between frequencies.
  task automatic ripple_point(real capacitance, real frequency);
    longint period_steps = longint'(1.0 / (frequency * TIME_STEP));
    longint settle_periods = longint'($ceil(RIPPLE_SETTLE * frequency));
    longint window_periods = longint'($ceil(RIPPLE_WINDOW * frequency));
    real    vin_amplitude;
    real    vout_amplitude;

    if (real'(period_steps) * TIME_STEP * frequency > 1.0 + 1e-9 || real'(period_steps) * TIME_STEP * frequency < 1.0 - 1e-9)
      $fatal(1, "noureg_records: a period of %g Hz is not a whole number of steps", frequency);
    ripple_frequency = frequency;
    ripple_step = 0;
    rippling = 1;
    wait_for(real'(settle_periods * period_steps) * TIME_STEP);

    transform_base = vout;
    vin_in_phase = 0.0;
    vin_quadrature = 0.0;
    vout_in_phase = 0.0;
    vout_quadrature = 0.0;
    transform_left = window_periods * period_steps;
    wait (transform_left == 0);

    vin_amplitude = 2.0 * $sqrt(vin_in_phase ** 2 + vin_quadrature ** 2) / real'(window_periods * period_steps);
    vout_amplitude = 2.0 * $sqrt(vout_in_phase ** 2 + vout_quadrature ** 2) / real'(window_periods * period_steps);
    write_row($sformatf("%-8g %-12g %-8d %-16.9g %.9g", capacitance * 1e12, frequency, window_periods, vin_amplitude,
                        vout_amplitude));
  endtask

  real ripple_frequencies [13] = '{1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6};
  real capacitances [2] = '{0.0, EXTERNAL_CAPACITANCE};

  task automatic psrr_record();
    open_table(output_path, "cext_pf  frequency_hz periods  vin_amplitude_v  vout_amplitude_v");
    foreach (capacitances[index]) begin
      start(supply_voltage, 1, RIPPLE_LOAD, capacitances[index]);
      foreach (ripple_frequencies[point]) ripple_point(capacitances[index], ripple_frequencies[point]);
      rippling = 0;
    end
  endtask

  // Line transients

  // The final level is VOUT's mean over the hold's last FINAL_SPAN.
  function automatic real final_level();
    int  span = int'(FINAL_SPAN / (TRACE_DECIMATION * TIME_STEP));
    real sum = 0.0;
    for (int index = trace.size() - span; index < trace.size(); index++) sum += trace[index];
    return sum / span;
  endfunction

  // Settling runs from the end of the edge to the last sample out of the band about the final level,
  // and is 0 where VOUT stays inside from the end of the edge on.
  function automatic real settle_time(int edge_samples, real settled);
    int last_out = -1;
    for (int index = edge_samples; index < trace.size(); index++)
      if (trace[index] > settled + SETTLE_BAND || trace[index] < settled - SETTLE_BAND) last_out = index;
    return last_out < 0 ? 0.0 : real'(last_out + 1 - edge_samples) * TRACE_DECIMATION * TIME_STEP;
  endfunction

  task automatic line_event(bit full, real load, real target, real edge_time);
    real from = vin;
    real level_before;
    real level_after;
    int  edge_samples = int'(edge_time / (TRACE_DECIMATION * TIME_STEP));

    level(LEVEL_SPAN, level_before);
    trace.delete();
    trace_phase = 0;
    tracing = 1;
    watch();
    ramp_supply(target, edge_time, full);
    wait_for(LINE_HOLD);
    stop_watching();
    tracing = 0;

    level_after = final_level();
    write_row($sformatf("%s  %-8g %-10g %-10g %-8g %-8g %-14.9g %-14.9g %-14.9g %-14.9g %.6g", full ? "full" : "eco ",
                        load * 1e3, from, target, edge_time * 1e6, LINE_HOLD * 1e6, level_before, lowest, highest,
                        level_after, settle_time(edge_samples, level_after) * 1e6));
  endtask

  real line_edges [3] = '{1e-6, 10e-6, 1e-3};

  task automatic line_condition(bit full, real load);
    start(LOW_SUPPLY, full, load, 0.0);
    foreach (line_edges[index]) begin
      line_event(full, load, HIGH_SUPPLY, line_edges[index]);
      line_event(full, load, LOW_SUPPLY, line_edges[index]);
    end
  endtask

  task automatic line_record();
    open_table(output_path,
               "mode  load_ma  vin_from_v vin_to_v   edge_us  hold_us  before_v       lowest_v       highest_v      after_v        settle_us");
    line_condition(1, 1e-3);
    line_condition(1, 15e-3);
    line_condition(0, 1e-3);
  endtask

  // Load steps

  task automatic load_step(real capacitance, real from, real to, real edge_time);
    real level_before;
    real step_lowest;
    real loaded;
    real release_highest;
    real level_after;

    start(supply_voltage, 1, from, capacitance);
    level(LEVEL_SPAN, level_before);
    watch();
    ramp_load(to, edge_time);
    wait_for(STEP_HOLD - LEVEL_SPAN);
    stop_watching();
    step_lowest = lowest;
    level(LEVEL_SPAN, loaded);
    if (lowest < step_lowest) step_lowest = lowest;

    watch();
    ramp_load(from, edge_time);
    wait_for(RELEASE_HOLD - LEVEL_SPAN);
    stop_watching();
    release_highest = highest;
    level(LEVEL_SPAN, level_after);
    if (highest > release_highest) release_highest = highest;
    write_row($sformatf("%-8g %-8g %-8g %-8g %-14.9g %-14.9g %-14.9g %-14.9g %.9g", capacitance * 1e12, from * 1e3,
                        to * 1e3, edge_time * 1e6, level_before, step_lowest, loaded, release_highest, level_after));
  endtask

  task automatic steps_record();
    open_table(output_path, "cext_pf  from_ma  to_ma    edge_us  before_v       lowest_v       loaded_v       highest_v      after_v");
    foreach (capacitances[index]) begin
      load_step(capacitances[index], 1e-3, 2e-3, 1e-6);
      load_step(capacitances[index], 1e-3, 4e-3, 1e-6);
      load_step(capacitances[index], 1e-3, 8e-3, 1e-6);
      load_step(capacitances[index], 1e-3, 15e-3, 1e-6);
      load_step(capacitances[index], 0.0, 15e-3, 1e-6);
      load_step(capacitances[index], 1e-3, 15e-3, 100e-9);
      load_step(capacitances[index], 1e-3, 15e-3, 10e-6);
    end
  endtask

  // Run

  initial begin
    string record;
    if (!$value$plusargs("record=%s", record)) $fatal(1, "noureg_records: give the record as +record=psrr, line or steps");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "noureg_records: give the table's path as +output=PATH");
    if (record != "psrr" && record != "line" && record != "steps")
      $fatal(1, "noureg_records: no record is named %s; the records are psrr, line and steps", record);

    // the model reads its parameters at time 0 too
    wait_for(1e-9);
    supply_voltage = model.supply_voltage;

    case (record)
      "psrr":  psrr_record();
      "line":  line_record();
      default: steps_record();
    endcase
    $fclose(table_file);
    $display("noureg_records: %s written to %s", record, output_path);
    $finish;
  end

endmodule
