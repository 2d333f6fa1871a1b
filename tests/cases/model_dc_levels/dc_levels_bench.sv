// DC levels of the model at and between its load points, at two supplies, and its EN and VIN thresholds

`timescale 1ns / 1ps

module dc_levels_bench;

  localparam real TIME_STEP = 100e-12;

  logic clock;
  real  vin = 1.0;
  real  en = 1.0;
  real  load_current = 0.0;
  real  vout;
  real  supply_current;
  real  loads [4] = '{0.0, 1e-3, 10e-3, 3.2333e-3};
  real  supplies [2] = '{2.5, 2.7};

  noureg_model #(.TIME_STEP(TIME_STEP)) model (
    .clock, .vin, .vss(0.0), .en, .mode(vin), .vref(1.25), .load_current, .load_capacitance(0.0), .vout,
    .supply_current
  );

  initial clock = 1'b0;
  always #0.05 clock = ~clock;

  initial begin
    // EN tied to a VIN below the bias start-up level
    #20000;
    $display("below_start %.9g", vout);

    vin = 2.5;
    en = 2.5;
    #30000;
    foreach (loads[point])
      foreach (supplies[level]) begin
        load_current = loads[point];
        vin = supplies[level];
        en = vin;
        #20000;
        $display("level %.9g %.9g %.9g", loads[point], vin, vout);
      end

    // EN low at no load, so that only the feedback divider discharges the output
    load_current = 0.0;
    vin = 2.5;
    en = 2.5;
    #20000;
    $display("before_off %.9g", vout);
    en = 0.0;
    #50000;
    $display("after_off %.9g %.9g", vout, supply_current);
    $finish;
  end

endmodule
