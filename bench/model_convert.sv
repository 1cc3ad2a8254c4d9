// Full conversions of tfc_ctrl on the model's clocks over a temperature sweep.
`timescale 1ns / 1fs

module model_convert;

  parameter real FIRST_C = 0.0;
  parameter real LAST_C = 85.0;
  parameter real STEP_C = 1.0;
  parameter real CHIP_NS = 30517.578125;  // 32.768 kHz

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [19:0] timeout_cycles;
  logic        clk_ptat, clk_con, pd, done, err;
  logic [13:0] code;
  real         temp_c;

  // The model reads model_params.txt from the run folder. Icarus 13 takes only a
  // literal for a string parameter of an instance, so PARAMS is left at its default.
  // The chip sets the timeout to 20 ms of its own clock
  assign timeout_cycles = 20'($rtoi(20.0e6 / CHIP_NS));

  always #(CHIP_NS / 2.0) clk = ~clk;

  tfc_model model (
      .pd(pd),
      .temp_c(temp_c),
      .clk_ptat(clk_ptat),
      .clk_con(clk_con)
  );

  tfc_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .timeout_cycles(timeout_cycles),
      .clk_ptat(clk_ptat),
      .clk_con(clk_con),
      .pd(pd),
      .done(done),
      .err(err),
      .code(code)
  );

  // SWEEP
  realtime started;

  initial begin
    temp_c = FIRST_C;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    for (real celsius = FIRST_C; celsius <= LAST_C + STEP_C / 2.0; celsius += STEP_C) begin
      temp_c = celsius;
      @(negedge clk);
      start = 1'b1;
      started = $realtime;
      @(negedge clk);
      start = 1'b0;
      wait (done === 1'b1);
      $display("conversion temp_c = %0.3f code = %0d err = %0d time_ns = %0.1f", celsius, code, err,
               $realtime - started);
      repeat (2) @(negedge clk);
    end
    $finish;
  end

endmodule
