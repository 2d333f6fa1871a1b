// Noureg model testbench: the transistor benches' steps, checked against the specification's limits

`timescale 1ns / 1ps

// The bench and the model step in sequence inside one clocked process, as a discrete-time model does.
/* verilator lint_off BLKSEQ */

module noureg_bench;

  localparam real TIME_STEP = 100e-12;
  localparam real FULL_TOP_LOAD = 15e-3;
  localparam real ECO_TOP_LOAD = 1e-3;
  localparam real LOW_SUPPLY = 2.2;
  localparam real HIGH_SUPPLY = 2.7;
  localparam real REFERENCE = 1.25;
  localparam real EXTERNAL_CAPACITANCE = 100e-12;
  localparam real RIPPLE = 10e-3;
  localparam real RIPPLE_FREQUENCY = 100e3;
  localparam real PI = 3.141592653589793;

  logic clock;
  real  vin;
  real  en;
  real  mode;
  real  load_current;
  real  load_capacitance;
  real  vout;
  real  supply_current;
  real  supply_voltage;

  noureg_model #(.TIME_STEP(TIME_STEP)) model (
    .clock, .vin, .vss(0.0), .en, .mode, .vref(REFERENCE), .load_current, .load_capacitance, .vout,
    .supply_current
  );

  initial clock = 1'b0;
  always #(TIME_STEP * 0.5e9) clock = ~clock;

  // Limits

  real limit [string];
  // The quiescent current limits hold at the typical corner alone, so the file may leave them out.
  string limit_names [8] = '{"nominal_output", "limit_vout_min", "limit_vout_max", "limit_undershoot", "limit_psrr",
                             "limit_startup_settle", "limit_startup_overshoot", "limit_mode_glitch"};

  task automatic read_limits(string path);
    model.read_numbers(path, "noureg_bench", limit);
    foreach (limit_names[index])
      if (!limit.exists(limit_names[index])) $fatal(1, "noureg_bench: %s lacks %s", path, limit_names[index]);
  endtask

  // Checks

  int failed = 0;
  int checks = 0;

  task automatic check_at_most(string name, real value, real bound);
    checks++;
    if (value <= bound) $display("check %s %g at most %g pass", name, value, bound);
    else begin
      failed++;
      $display("check %s %g at most %g FAIL", name, value, bound);
    end
  endtask

  task automatic check_at_least(string name, real value, real bound);
    checks++;
    if (value >= bound) $display("check %s %g at least %g pass", name, value, bound);
    else begin
      failed++;
      $display("check %s %g at least %g FAIL", name, value, bound);
    end
  endtask

  // Watching VOUT

  bit  watching = 0;
  real lowest;
  real highest;
  real total;
  real samples;
  real in_phase;
  real quadrature;
  real ripple_start;
  bit  rippling = 0;

  always @(negedge clock) begin
    if (watching) begin
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
      total += vout;
      samples += 1.0;
      in_phase += vout * $sin(2.0 * PI * RIPPLE_FREQUENCY * ($realtime * 1e-9 - ripple_start));
      quadrature += vout * $cos(2.0 * PI * RIPPLE_FREQUENCY * ($realtime * 1e-9 - ripple_start));
    end
    if (rippling) vin = supply_voltage + RIPPLE * $sin(2.0 * PI * RIPPLE_FREQUENCY * ($realtime * 1e-9 - ripple_start));
  end

  task automatic watch();
    lowest = 1e9;
    highest = -1e9;
    total = 0.0;
    samples = 0.0;
    in_phase = 0.0;
    quadrature = 0.0;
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

  // A straight ramp of the load or the supply, in steps of 10 ns
  task automatic ramp_load(real target, real seconds);
    real start = load_current;
    int  steps = int'(seconds / 10e-9);
    for (int step = 1; step <= steps; step++) begin
      load_current = start + (target - start) * step / steps;
      #10;
    end
  endtask

  task automatic ramp_supply(real target, real seconds);
    real start = vin;
    int  steps = int'(seconds / 10e-9);
    for (int step = 1; step <= steps; step++) begin
      vin = start + (target - start) * step / steps;
      #10;
    end
  endtask

  // From rest at no load: EN low for 10 us, then high
  task automatic enable(real supply, bit full, real capacitance);
    vin = supply;
    en = 0.0;
    mode = full ? supply : 0.0;
    load_current = 0.0;
    load_capacitance = capacitance;
    wait_for(10e-6);
    en = vin;
  endtask

  // 200 us to settle after EN; the load ramps in once the output is up.
  task automatic start(real supply, bit full, real load, real capacitance);
    enable(supply, full, capacitance);
    wait_for(160e-6);
    ramp_load(load, 10e-6);
    wait_for(30e-6);
  endtask

  function automatic string mode_name(bit full);
    return full ? "full" : "eco";
  endfunction

  function automatic string capacitor_name(real capacitance);
    return capacitance > 0.0 ? "100p" : "0";
  endfunction

  // Steps

  // From an EN rise: the peak over 200 us against the mean of the last 50 us, and the largest
  // deviation from nominal in those 50 us
  task automatic judge_start(string row, string name);
    real peak;
    real settle_error;
    watch();
    wait_for(150e-6);
    stop_watching();
    peak = highest;
    watch();
    wait_for(50e-6);
    stop_watching();
    settle_error = (highest - limit["nominal_output"] > limit["nominal_output"] - lowest ? highest - limit["nominal_output"]
                    : limit["nominal_output"] - lowest) / limit["nominal_output"];
    peak = peak > highest ? peak : highest;
    check_at_most({row, "_settle_", name}, 100.0 * settle_error, limit["limit_startup_settle"]);
    check_at_most({row, "_overshoot_", name}, 100.0 * (peak - total / samples) / (total / samples),
                  limit["limit_startup_overshoot"]);
  endtask

  task automatic startup(bit full, real capacitance);
    string name = {mode_name(full), "_cext_", capacitor_name(capacitance)};
    enable(supply_voltage, full, capacitance);
    judge_start("startup", name);
    if (capacitance == 0.0) begin
      $display("model_iq_%s_ua = %.6g", mode_name(full), supply_current * 1e6);
      if (limit.exists({"limit_iq_", mode_name(full)}))
        check_at_most({"iq_", mode_name(full)}, supply_current, limit[{"limit_iq_", mode_name(full)}]);
    end
  endtask

  // EN low for 0.3 us with the output settled at no load, then high again
  task automatic restart(bit full, real capacitance);
    start(supply_voltage, full, 0.0, capacitance);
    en = 0.0;
    wait_for(0.3e-6);
    en = vin;
    judge_start("restart", {mode_name(full), "_cext_", capacitor_name(capacitance)});
  endtask

  // Line and load sweeps step from point to point and read VOUT once it has settled at each, as the
  // transistors' DC sweep does; a ramp would add the slow no-load loop's tracking error.
  real sweep_lowest;
  real sweep_highest;

  task automatic settle_and_read();
    wait_for(45e-6);
    watch();
    wait_for(5e-6);
    stop_watching();
    if (total / samples < sweep_lowest) sweep_lowest = total / samples;
    if (total / samples > sweep_highest) sweep_highest = total / samples;
  endtask

  task automatic line_sweep(bit full, real load);
    string name = $sformatf("line_%s_%0gma", mode_name(full), load * 1e3);
    start(LOW_SUPPLY, full, load, 0.0);
    sweep_lowest = 1e9;
    sweep_highest = -1e9;
    for (int point = 0; point <= 5; point++) begin
      ramp_supply(LOW_SUPPLY + (HIGH_SUPPLY - LOW_SUPPLY) * point / 5, 1e-6);
      settle_and_read();
    end
    check_at_least({name, "_lowest"}, sweep_lowest, limit["limit_vout_min"]);
    check_at_most({name, "_highest"}, sweep_highest, limit["limit_vout_max"]);
  endtask

  real sweep_loads [6] = '{0.0, 0.01, 0.1, 0.3, 0.6, 1.0};

  task automatic load_sweep(bit full, real supply);
    string name = $sformatf("load_%s_%0gv", mode_name(full), supply);
    start(supply, full, 0.0, 0.0);
    sweep_lowest = 1e9;
    sweep_highest = -1e9;
    foreach (sweep_loads[point]) begin
      ramp_load(sweep_loads[point] * (full ? FULL_TOP_LOAD : ECO_TOP_LOAD), 1e-6);
      settle_and_read();
    end
    check_at_least({name, "_lowest"}, sweep_lowest, limit["limit_vout_min"]);
    check_at_most({name, "_highest"}, sweep_highest, limit["limit_vout_max"]);
  endtask

  real undershoot [2];
  real overshoot [2];

  // Load step waveform, every 10 ns, for a comparison with the transistors
  int  waveform = 0;
  bit  recording = 0;
  int  stride;

  always @(negedge clock) begin
    if (recording && waveform != 0) begin
      stride++;
      if (stride == 100) begin
        stride = 0;
        $fdisplay(waveform, "%.12g %g %.9g %.9g", $realtime * 1e-9, load_capacitance, load_current, vout);
      end
    end
  end

  task automatic load_step(real capacitance, bit index);
    real settled;
    start(supply_voltage, 1, 1e-3, capacitance);
    recording = 1;
    watch();
    wait_for(5e-6);
    stop_watching();
    settled = total / samples;
    watch();
    ramp_load(FULL_TOP_LOAD, 1e-6);
    wait_for(39e-6);
    stop_watching();
    undershoot[index] = settled - lowest;
    watch();
    ramp_load(1e-3, 1e-6);
    wait_for(39e-6);
    stop_watching();
    overshoot[index] = highest - settled;
    recording = 0;
    check_at_most({"undershoot_cext_", capacitor_name(capacitance)}, undershoot[index], limit["limit_undershoot"]);
  endtask

  task automatic mode_change(real capacitance);
    real settled;
    real worst = 0.0;
    start(supply_voltage, 0, 1e-3, capacitance);
    for (int change = 0; change < 2; change++) begin
      watch();
      wait_for(5e-6);
      stop_watching();
      settled = total / samples;
      watch();
      mode = change == 0 ? vin : 0.0;
      wait_for(100e-6);
      stop_watching();
      if (highest - settled > worst) worst = highest - settled;
      if (settled - lowest > worst) worst = settled - lowest;
    end
    check_at_most({"mode_glitch_cext_", capacitor_name(capacitance)}, worst, limit["limit_mode_glitch"]);
  endtask

  real psrr_db;

  task automatic supply_ripple();
    real amplitude;
    start(supply_voltage, 1, 8e-3, 0.0);
    ripple_start = $realtime * 1e-9;
    rippling = 1;
    wait_for(20e-6);
    watch();
    wait_for(100e-6);
    stop_watching();
    rippling = 0;
    vin = supply_voltage;
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
    psrr_db = 20.0 * $log10(RIPPLE / amplitude);
    check_at_least("psrr_100k", psrr_db, limit["limit_psrr"]);
  endtask

  // With EN low and 1 mA drawn, the output falls within microseconds once the pass device is off.
  task automatic disable_output();
    start(supply_voltage, 1, 1e-3, 0.0);
    en = 0.0;
    wait_for(10e-6);
    check_at_most("en_low_pass_off", vout, 0.1 * limit["nominal_output"]);
  endtask

  // Run

  initial begin
    string path;
    if (!$value$plusargs("limits=%s", path)) $fatal(1, "noureg_bench: give the limits file as +limits=PATH");
    read_limits(path);
    if ($value$plusargs("waveform=%s", path)) begin
      waveform = $fopen(path, "w");
      if (waveform == 0) $fatal(1, "noureg_bench: can't write the waveform file %s", path);
      $fdisplay(waveform, "time cext load vout");
    end

    // the model reads its parameters at time 0 too
    wait_for(1e-9);
    supply_voltage = model.supply_voltage;

    for (int full = 0; full < 2; full++) begin
      startup(full[0], 0.0);
      startup(full[0], EXTERNAL_CAPACITANCE);
      restart(full[0], 0.0);
      restart(full[0], EXTERNAL_CAPACITANCE);
    end
    for (int full = 0; full < 2; full++) begin
      line_sweep(full[0], 0.0);
      line_sweep(full[0], full != 0 ? FULL_TOP_LOAD : ECO_TOP_LOAD);
      load_sweep(full[0], LOW_SUPPLY);
      load_sweep(full[0], HIGH_SUPPLY);
    end
    load_step(0.0, 1'b0);
    load_step(EXTERNAL_CAPACITANCE, 1'b1);
    mode_change(0.0);
    mode_change(EXTERNAL_CAPACITANCE);
    supply_ripple();
    disable_output();

    $display("model_undershoot_cext_0_mv = %.6g", undershoot[0] * 1e3);
    $display("model_undershoot_cext_100p_mv = %.6g", undershoot[1] * 1e3);
    $display("model_overshoot_cext_0_mv = %.6g", overshoot[0] * 1e3);
    $display("model_overshoot_cext_100p_mv = %.6g", overshoot[1] * 1e3);
    $display("model_psrr_100k_db = %.6g", psrr_db);
    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed);
    if (waveform != 0) $fclose(waveform);
    $finish;
  end

endmodule
