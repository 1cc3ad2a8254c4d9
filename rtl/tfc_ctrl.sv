// Conversion controller that counts OSC-PTAT edges over a fixed count of OSC-CON periods.
module tfc_ctrl #(
    parameter int WAIT = 128,
    parameter int WINDOW = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] timeout_cycles,
    input  logic        clk_ptat,
    input  logic        clk_con,
    output logic        pd,
    output logic        done,
    output logic        err,
    output logic [13:0] code
);

  // Extra OSC-CON periods after the window closes, so that both PTAT counters
  // have seen their enables fall before the chip domain reads them.
  localparam int GUARD = 4;
  localparam int LAST = WAIT + WINDOW + GUARD;
  localparam int PERIOD_BITS = $clog2(LAST + 1);
  localparam int EDGE_BITS = 13;
  localparam logic [EDGE_BITS-1:0] EDGE_FULL = '1;
  localparam logic [13:0] CODE_MIN = 14'(WINDOW / 2);

  // OSC-CON DOMAIN
  logic [PERIOD_BITS-1:0] periods;
  logic                   window;  // counting window, WINDOW periods long
  logic                   finished;

  always_ff @(posedge clk_con or posedge pd) begin
    if (pd) begin
      periods  <= '0;
      window   <= 1'b0;
      finished <= 1'b0;
    end else if (!finished) begin
      periods <= periods + 1'b1;
      if (periods == PERIOD_BITS'(WAIT - 1)) window <= 1'b1;
      if (periods == PERIOD_BITS'(WAIT + WINDOW - 1)) window <= 1'b0;
      if (periods == PERIOD_BITS'(LAST - 1)) finished <= 1'b1;
    end
  end

  // OSC-PTAT DOMAIN, RISING EDGES
  logic                 rise_sync1, rise_sync2;
  logic [EDGE_BITS-1:0] rise_count;

  always_ff @(posedge clk_ptat or posedge pd) begin
    if (pd) begin
      rise_sync1 <= 1'b0;
      rise_sync2 <= 1'b0;
      rise_count <= '0;
    end else begin
      rise_sync1 <= window;
      rise_sync2 <= rise_sync1;
      if (rise_sync2 && rise_count != EDGE_FULL) rise_count <= rise_count + 1'b1;
    end
  end

  // OSC-PTAT DOMAIN, FALLING EDGES
  logic                 fall_sync1, fall_sync2;
  logic [EDGE_BITS-1:0] fall_count;

  always_ff @(negedge clk_ptat or posedge pd) begin
    if (pd) begin
      fall_sync1 <= 1'b0;
      fall_sync2 <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_sync1 <= window;
      fall_sync2 <= fall_sync1;
      if (fall_sync2 && fall_count != EDGE_FULL) fall_count <= fall_count + 1'b1;
    end
  end

  // CHIP DOMAIN
  logic        finished_sync1, finished_sync2;
  logic [19:0] elapsed;
  logic [13:0] total;

  // The counters are frozen once finished_sync2 is seen, so the sum is stable.
  // The synchroniser is cleared while pd is high, so that a start right after
  // done never sees the last conversion's flag.
  assign total = {1'b0, rise_count} + {1'b0, fall_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      finished_sync1 <= 1'b0;
      finished_sync2 <= 1'b0;
    end else if (pd) begin
      finished_sync1 <= 1'b0;
      finished_sync2 <= 1'b0;
    end else begin
      finished_sync1 <= finished;
      finished_sync2 <= finished_sync1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd      <= 1'b1;
      done    <= 1'b0;
      err     <= 1'b0;
      code    <= '0;
      elapsed <= '0;
    end else if (pd) begin
      if (start) begin
        pd      <= 1'b0;
        done    <= 1'b0;
        err     <= 1'b0;
        code    <= '0;
        elapsed <= '0;
      end
    end else if (finished_sync2) begin
      pd   <= 1'b1;
      done <= 1'b1;
      err  <= total < CODE_MIN;
      code <= total;
    end else if (elapsed >= timeout_cycles) begin
      pd   <= 1'b1;
      done <= 1'b1;
      err  <= 1'b1;
    end else begin
      elapsed <= elapsed + 1'b1;
    end
  end

endmodule
