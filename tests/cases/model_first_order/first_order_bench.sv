// First-order test of the model: proportional loop alone, ideal load step

`timescale 1ns / 1ps

module first_order_bench;

  localparam real TIME_STEP = 100e-12;

  logic clock;
  real  vin = 2.5;
  real  en = 0.0;
  real  load_current = 0.0;
  real  vout;
  real  supply_current;
  real  settled;

  noureg_model #(.TIME_STEP(TIME_STEP)) model (
    .clock, .vin, .vss(0.0), .en, .mode(2.5), .vref(1.25), .load_current, .load_capacitance(0.0), .vout,
    .supply_current
  );

  initial clock = 1'b0;
  always #0.05 clock = ~clock;

  // The integral path is 2000 times slower than the output pole, so for the first 50 ns after the
  // step the output follows the proportional loop alone.
  initial begin
    #1000;
    en = 2.5;
    #300000;
    settled = vout;
    $display("settled %.9g supply %.9g", settled, supply_current);
    load_current = 1e-3;
    for (int sample = 1; sample <= 5; sample++) begin
      #10;
      $display("sample %0d %.9g", sample * 10, vout - settled);
    end
    $finish;
  end

endmodule
