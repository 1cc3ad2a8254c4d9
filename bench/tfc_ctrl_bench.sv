// Self-checking testbench of the conversion controller on the model's clocks.
`timescale 1ns / 1ps

// Icarus cannot hand a parameter on to a string parameter of the model, so
// the parameter files are macros.
`ifndef NOMINAL_PARAMS
`define NOMINAL_PARAMS "tests/cases/logic_nominal.txt"
`endif
`ifndef DUTY_LOW_PARAMS
`define DUTY_LOW_PARAMS "tests/cases/logic_duty_low.txt"
`endif
`ifndef DUTY_HIGH_PARAMS
`define DUTY_HIGH_PARAMS "tests/cases/logic_duty_high.txt"
`endif

module tfc_ctrl_bench;

  localparam int WAIT = 128;
  localparam int WINDOW = 4096;
  localparam int GUARD = 4;  // OSC-CON periods the controller adds after the window
  localparam int LAST = WAIT + WINDOW + GUARD;
  localparam int CODE_MIN = WINDOW / 2;

  // CHIP SIDE
  real         clk_half_ns = 15258.789;
  real         clk_period_ns;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [19:0] timeout_cycles = '0;
  string       clock_name;

  always #(clk_half_ns) clk = ~clk;

  // MODELS AND CLOCK GATES
  real        temp_c = 37.0;
  int         source = 0;  // 0 nominal, 1 OSC-PTAT duty low, 2 OSC-PTAT duty high
  logic       pd, done, err;
  logic [13:0] code;
  logic [2:0] model_pd, model_ptat, model_con;
  logic       ptat_enable = 1'b1;
  logic       con_enable = 1'b1;
  wire        clk_ptat = model_ptat[source] & ptat_enable;
  wire        clk_con = model_con[source] & con_enable;

  // Models that are not selected stay powered down.
  assign model_pd[0] = (source == 0) ? pd : 1'b1;
  assign model_pd[1] = (source == 1) ? pd : 1'b1;
  assign model_pd[2] = (source == 2) ? pd : 1'b1;

  tfc_model #(.PARAMS(`NOMINAL_PARAMS)) model_nominal (
      .pd(model_pd[0]), .temp_c(temp_c), .clk_ptat(model_ptat[0]), .clk_con(model_con[0]));
  tfc_model #(.PARAMS(`DUTY_LOW_PARAMS)) model_duty_low (
      .pd(model_pd[1]), .temp_c(temp_c), .clk_ptat(model_ptat[1]), .clk_con(model_con[1]));
  tfc_model #(.PARAMS(`DUTY_HIGH_PARAMS)) model_duty_high (
      .pd(model_pd[2]), .temp_c(temp_c), .clk_ptat(model_ptat[2]), .clk_con(model_con[2]));

  tfc_ctrl #(
      .WAIT  (WAIT),
      .WINDOW(WINDOW)
  ) dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .start         (start),
      .timeout_cycles(timeout_cycles),
      .clk_ptat      (clk_ptat),
      .clk_con       (clk_con),
      .pd            (pd),
      .done          (done),
      .err           (err),
      .code          (code)
  );

  // REFERENCE COUNT
  int      con_edges, ptat_edges, ptat_rises, chip_cycles;
  realtime t_start, t_open, t_close, t_finished, t_first_rise, t_last_rise;
  int      con_stop_at = 0;  // OSC-CON period after which the bench stops OSC-CON
  int      ptat_stop_at = 0;

  always @(negedge pd) begin
    con_edges   = 0;
    ptat_edges  = 0;
    ptat_rises  = 0;
    chip_cycles = 0;
    t_start     = $realtime;
  end

  always @(posedge clk) if (pd === 1'b0) chip_cycles++;

  always @(posedge clk_con)
    if (pd === 1'b0) begin
      con_edges++;
      if (con_edges == WAIT) t_open = $realtime;
      if (con_edges == WAIT + WINDOW) t_close = $realtime;
      if (con_edges == LAST) t_finished = $realtime;
    end

  always @(clk_ptat)
    if (pd === 1'b0 && con_edges >= WAIT && con_edges < WAIT + WINDOW) begin
      ptat_edges++;
      if (clk_ptat) begin
        if (ptat_rises == 0) t_first_rise = $realtime;
        t_last_rise = $realtime;
        ptat_rises++;
      end
    end

  // Clocks are stopped on their falling edge, so no short pulse reaches the controller.
  always @(negedge clk_con) if (con_stop_at != 0 && con_edges >= con_stop_at) con_enable = 1'b0;
  always @(negedge clk_ptat) if (ptat_stop_at != 0 && con_edges >= ptat_stop_at) ptat_enable = 1'b0;

  // VERDICTS
  int    failures = 0;
  int    cases = 0;
  int    last_timeout_min = 0;
  string problems;

  task automatic check(input bit good, input string what);
    if (!good) problems = {problems, problems.len() == 0 ? " " : ", ", what};
  endtask

  task automatic finish_case(input string name, input string figures);
    cases++;
    if (problems.len() == 0) begin
      $display("PASS %s_%s %s", name, clock_name, figures);
    end else begin
      failures++;
      $display("FAILED %s_%s %s:%s", name, clock_name, figures, problems);
    end
    problems = "";
  endtask

  // SEQUENCES
  task automatic start_conversion;
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
  endtask

  task automatic pulse_start;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // The controller's own timeout must end every conversion, so the bench
  // waits only a few cycles longer.
  task automatic wait_done;
    wait (done === 1'b1 || chip_cycles > int'(timeout_cycles) + 4);
    #1;
  endtask

  task automatic restore_clocks;
    con_stop_at = 0;
    ptat_stop_at = 0;
    con_enable = 1'b1;
    ptat_enable = 1'b1;
  endtask

  // A conversion that ends with done. The code must equal the OSC-PTAT edges
  // between the two OSC-CON edges of the window (one edge of slack for a tie),
  // and come within two of the count that the two clock periods give. Where
  // OSC-PTAT stops inside the window, the last two edges of each polarity are
  // still in the synchronisers and are never counted.
  task automatic check_conversion(input string name, input bit periodic, input bit expect_err,
                                  input int lost = 0);
    real   ptat_period_ns, expected;
    int    timeout_min;
    string figures;

    expected = 0.0;
    check(done === 1'b1, "no done");
    check(pd === 1'b1, "pd low after done");
    check(err === expect_err && expect_err == (ptat_edges < CODE_MIN), "err wrong");
    check(code + lost <= ptat_edges + 1 && code + lost + 1 >= ptat_edges, "code off the edge count");
    if (periodic) begin
      ptat_period_ns = (t_last_rise - t_first_rise) / (ptat_rises - 1);
      expected = 2.0 * (t_close - t_open) / ptat_period_ns;
      check(ptat_rises > 1 && code < expected + 2.0 && code > expected - 2.0, "code off the clock periods");
    end

    // finished_sync2 is seen on the second chip edge after the last OSC-CON edge
    timeout_min = $floor((t_finished - t_start) / clk_period_ns) + 2;
    check(chip_cycles == timeout_min + 1, "done on the wrong chip cycle");
    last_timeout_min = timeout_min;

    $sformat(figures, "code %0d edges %0d expected %.2f err %b cycles %0d", code, ptat_edges, expected,
             err, chip_cycles);
    finish_case(name, figures);
  endtask

  task automatic check_timeout(input string name);
    string figures;

    check(done === 1'b1, "no done");
    check(err === 1'b1, "no err");
    check(pd === 1'b1, "pd low after the timeout");
    check(code === 14'd0, "code not zero");
    check(chip_cycles == int'(timeout_cycles) + 1, "timeout on the wrong chip cycle");
    $sformat(figures, "code %0d err %b cycles %0d timeout_cycles %0d", code, err, chip_cycles,
             timeout_cycles);
    finish_case(name, figures);
  endtask

  task automatic run_cases(input real half_ns, input int timeout, input string name);
    int saved_timeout;

    clk_half_ns = half_ns;
    clk_period_ns = 2.0 * half_ns;
    clock_name = name;
    timeout_cycles = 20'(timeout);
    source = 0;
    repeat (2) @(posedge clk);

    // BACK TO BACK
    temp_c = 0.0;
    start_conversion;
    wait_done;
    check_conversion("back_to_back_cold", 1'b1, 1'b0);
    temp_c = 85.0;
    start_conversion;
    wait_done;
    check_conversion("back_to_back_hot", 1'b1, 1'b0);

    // SMALLEST WORKING TIMEOUT
    saved_timeout = timeout_cycles;
    timeout_cycles = 20'(last_timeout_min);
    start_conversion;
    wait_done;
    check(last_timeout_min == timeout_cycles, "model did not repeat its clock phase");
    check_conversion("timeout_min", 1'b1, 1'b0);
    timeout_cycles = 20'(last_timeout_min - 1);
    start_conversion;
    wait_done;
    check_timeout("timeout_below_min");
    timeout_cycles = 20'(saved_timeout);
    temp_c = 37.0;

    // START WHILE BUSY
    start_conversion;
    wait (con_edges == WAIT / 2);
    pulse_start;
    wait (con_edges == WAIT + WINDOW / 4);
    pulse_start;
    wait_done;
    check_conversion("start_while_busy", 1'b1, 1'b0);

    // RESET IN THE WINDOW
    start_conversion;
    wait (con_edges == WAIT + WINDOW / 2);
    #(0.37 * half_ns) rst_n = 1'b0;
    #1;
    check(pd === 1'b1 && done === 1'b0 && err === 1'b0 && code === 14'd0, "outputs not reset");
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    start_conversion;
    wait_done;
    check_conversion("reset_mid_window", 1'b1, 1'b0);

    // OSC-CON FAULTS
    con_enable = 1'b0;
    start_conversion;
    wait_done;
    check_timeout("con_never_starts");
    restore_clocks;

    con_stop_at = WAIT + WINDOW / 2;
    start_conversion;
    wait_done;
    check_timeout("con_stops_mid_window");
    restore_clocks;

    // OSC-PTAT FAULTS
    ptat_enable = 1'b0;
    start_conversion;
    wait_done;
    check_conversion("ptat_never_starts", 1'b0, 1'b1);
    restore_clocks;

    ptat_stop_at = WAIT + WINDOW / 10;
    start_conversion;
    wait_done;
    check_conversion("ptat_stops_early", 1'b0, 1'b1, 4);
    restore_clocks;

    // UNEQUAL OSC-PTAT HALF PERIODS
    source = 1;
    start_conversion;
    wait_done;
    check_conversion("ptat_duty_low", 1'b1, 1'b0);
    source = 2;
    start_conversion;
    wait_done;
    check_conversion("ptat_duty_high", 1'b1, 1'b0);
    source = 0;
  endtask

  // RESET TEST
  // Both oscillator clocks are held low from time zero, so only the reset can
  // define the outputs.
  task automatic reset_test;
    logic [16:0] outputs;
    int unknown;

    ptat_enable = 1'b0;
    con_enable = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    outputs = {pd, done, err, code};
    unknown = 0;
    for (int i = 0; i < 17; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    $display("reset outputs pd %b done %b err %b code %b", pd, done, err, code);
    $display("unknown_outputs = %0d", unknown);
    restore_clocks;
  endtask

  initial begin
    clk_period_ns = 2.0 * clk_half_ns;
    problems = "";
    reset_test;

    if (!$test$plusargs("reset_only")) begin
      // 32.768 kHz and 50 MHz chip clocks, each with 20 ms of timeout
      run_cases(15258.789, 655, "32k");
      run_cases(10.0, 1000000, "50m");
      $display("cases = %0d", cases);
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
