// Period counter for the test-mode oscillation.
`timescale 1ns / 1ps

module period_counter #(
    parameter int SKIP_PERIODS = 2,    // cmp periods let pass after test rises
    parameter int PERIODS = 8,         // cmp periods counted
    parameter int HOLD_CLOCKS = 8      // clocks after test rises with the comparator's decision cleared
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       done,
    output logic       hold
);

  localparam logic [9:0] FULL = 10'd1023;
  localparam int EDGE_BITS = $clog2(SKIP_PERIODS + PERIODS + 1);
  localparam logic [EDGE_BITS-1:0] FIRST = EDGE_BITS'(SKIP_PERIODS);
  localparam logic [EDGE_BITS-1:0] LAST = EDGE_BITS'(SKIP_PERIODS + PERIODS);

  logic gated_clk;
  logic clear_n;
  logic [2:0] sync_low;                // inverted cmp: two synchronising flops, then the previous value
  logic rise;
  logic [EDGE_BITS-1:0] edges;         // rising edges of cmp seen since test rose
  logic [9:0] gap;                     // clocks since test rose or since the last edge
  logic [9:0] count;
  logic counting;
  logic [$clog2(HOLD_CLOCKS)-1:0] held;  // clocks since test rose, during the hold
  logic released;

  // CLOCK GATE
  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(test)
  );

  // The clear follows test asynchronously. It is released while the gate latch still holds the clock off,
  // so the first gated edge comes at least half a clock period after it.
  assign clear_n = rst_n & test;

  // SYNCHRONISER
  // The chain holds cmp inverted and clears to zero, which reads as cmp high, so that a cmp already high
  // when test rises is not taken for an edge. Clearing to zero keeps to the kit's reset flops.
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) sync_low <= 3'b000;
    else sync_low <= {sync_low[1:0], ~cmp};

  assign rise = sync_low[2] & ~sync_low[1];

  // START HOLD
  // hold comes from a flop, so it cannot glitch while the comparator's decision is cleared by it.
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      held     <= '0;
      released <= 1'b0;
    end else if (!released) begin
      held     <= held + 1'b1;
      released <= held == HOLD_CLOCKS - 1;
    end

  assign hold = ~released;

  // EDGES AND TIMEOUT
  assign counting = edges > FIRST;

  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      edges <= '0;
      gap   <= '0;
    end else if (!done) begin
      gap <= rise ? 10'd0 : gap + 10'd1;
      if (rise) edges <= edges + 1'b1;
    end

  // COUNT AND RESULT
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      code  <= '0;
      done  <= 1'b0;
    end else if (!done) begin
      if (rise && edges == FIRST) count <= 10'd1;
      else if (counting && count != FULL) count <= count + 10'd1;

      if (rise && edges == LAST) begin
        code <= count;
        done <= 1'b1;
      end else if ((counting && count == FULL) || (!rise && gap == FULL)) begin
        code <= FULL;
        done <= 1'b1;
      end
    end

endmodule
