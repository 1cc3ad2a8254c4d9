// Controller with short counts for the ngspice convert bench.
`timescale 1ns / 1ps

module tfc_ctrl_cosim (
    input  logic [24:0] inputs,  // clk rst_n start clk_ptat clk_con timeout_cycles[19:0]
    output logic [17:0] outputs  // pd_n done err window code[13:0]
);

  logic pd, done, err;
  logic [13:0] code;

  tfc_ctrl #(
      .WAIT  (16),
      .WINDOW(64)
  ) control (
      .clk           (inputs[24]),
      .rst_n         (inputs[23]),
      .start         (inputs[22]),
      .clk_ptat      (inputs[21]),
      .clk_con       (inputs[20]),
      .timeout_cycles(inputs[19:0]),
      .pd            (pd),
      .done          (done),
      .err           (err),
      .code          (code)
  );

  // pd leaves inverted because d_cosim outputs sit low until Icarus first
  // runs, and the macro must start its operating point powered down. The
  // window flag is brought out so that the bench takes the ratio over exactly
  // the periods that were counted.
  assign outputs = {~pd, done, err, control.window, code};

endmodule
