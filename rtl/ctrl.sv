`timescale 1ns/1ps
// ctrl: regulation controller of dogpump (pulse skipping, one decision a clock).
//
// The comparator decides on the rising edge of clk and its SR latch holds the result;
// this block registers it on the falling edge, and every flop here is on the falling
// edge. A shot is one delivery half-cycle in the clock-low half that follows the edge.
//
//   shot_a = registered sample is low (fb below vref)
//   shot_b = low and strong
//   strong = 1 while ready = 0; after ready, set by 3 lows in a row, cleared by 2 highs
//            in a row (four highs never happen at ff with a double shot: design review R1)
//   ready  = 8 falling edges after the first high sample taken after the start-up hold
//   byp    = 1 through the 16-clock start-up hold that follows the release of pd
// No shot ever follows a high sample (R7). Outputs come straight from flops.
module ctrl (
  input  logic clk,     // 20 MHz bench clock
  input  logic pd,      // power-down: asynchronous assert, release synchronised to clk
  input  logic cmp,     // comparator latch: 1 = fb below vref (a low sample)
  output logic shot_a,  // slice a delivers in this clock's low half
  output logic shot_b,  // slice b delivers with slice a
  output logic ready,   // output in regulation; stays 1 until pd
  output logic byp      // start-up bypass: brings vout to about vdd before the first shot
);

  localparam int HOLD      = 16;  // start-up hold, falling edges
  localparam int READY_DLY = 8;   // falling edges from the first high sample to ready
  localparam int SET_LOWS  = 3;   // lows in a row that set strong
  localparam int CLR_HIGHS = 2;   // highs in a row that clear strong

  // Reset synchroniser: pd clears it at once; its release reaches the state two
  // falling edges later, so no flop leaves reset near an edge.
  logic [1:0] sync;
  always_ff @(negedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  wire rst_n = sync[1];

  logic [4:0] hold_cnt;  // falling edges of the start-up hold so far (0 .. HOLD)
  logic       seen;      // a sample has been taken since enable
  logic [1:0] lows;      // low samples in a row, saturating at SET_LOWS
  logic [1:0] highs;     // high samples in a row, saturating at CLR_HIGHS
  logic       armed;     // the first high sample after the hold has been seen
  logic [2:0] rdy_cnt;   // falling edges since then, less one
  logic       strong_q;  // 'strong' of the plan ('strong' is an SV keyword)

  wire in_hold = (hold_cnt != 5'(HOLD));
  // The first sample after enable is ignored: the latch may hold a result from before
  // power-down (R8). The hold covers it, but the rule stands on its own here.
  wire use_s   = seen && !in_hold;
  wire low     = use_s && cmp;
  wire high    = use_s && !cmp;

  wire [1:0] lows_n  = !low  ? 2'd0 : (lows  == 2'(SET_LOWS))  ? lows  : lows  + 2'd1;
  wire [1:0] highs_n = !high ? 2'd0 : (highs == 2'(CLR_HIGHS)) ? highs : highs + 2'd1;
  wire       ready_n = ready || (armed && rdy_cnt == 3'(READY_DLY - 1));
  // strong after this edge; the third low in a row fires slice b with it.
  wire       strong_n = !ready_n                   ? 1'b1 :
                        (lows_n  == 2'(SET_LOWS))  ? 1'b1 :
                        (highs_n == 2'(CLR_HIGHS)) ? 1'b0 : strong_q;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_cnt <= '0;
      seen     <= 1'b0;
      lows     <= '0;
      highs    <= '0;
      armed    <= 1'b0;
      rdy_cnt  <= '0;
      strong_q <= 1'b1;
      ready    <= 1'b0;
      byp      <= 1'b0;
      shot_a   <= 1'b0;
      shot_b   <= 1'b0;
    end else begin
      if (in_hold) hold_cnt <= hold_cnt + 5'd1;
      seen     <= 1'b1;
      lows     <= lows_n;
      highs    <= highs_n;
      armed    <= armed || high;
      if (armed && !ready) rdy_cnt <= rdy_cnt + 3'd1;
      strong_q <= strong_n;
      ready    <= ready_n;
      byp      <= in_hold;
      shot_a   <= low;                // never after a high sample (R7)
      shot_b   <= low && strong_n;
    end

endmodule
