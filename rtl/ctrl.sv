`timescale 1ns/1ps
// Every flop samples on the falling edge of clk, half a clock after the comparator decided
// on the rising edge. clk is the rail's pd-gated clock, so it stands low in power-down.
module ctrl (
  input  logic clk,     // 20 MHz, low while pd is asserted
  input  logic pd,      // asynchronous assert, release synchronised to clk
  input  logic cmp,     // comparator latch, 1 = fb below vref (a low sample)
  input  logic sup,     // supply comparison, 1 = vdd allows gear 2x
  output logic shot_a,  // slice a delivers in this clock's low half
  output logic shot_b,  // slice b delivers with slice a
  output logic ready,   // in regulation, until pd
  output logic byp,     // start-up bypass through the hold
  output logic gear     // 1 = 2x, 0 = 3x
);

  localparam int HOLD      = 16;
  localparam int READY_DLY = 8;
  localparam int GEAR_HOLD = 64;

  // start-up clock
  // The flops below that only move before ready are clocked through a gate that closes once
  // ready is set, because a kit flop costs about 32 fJ a clock. pd clears ready and so opens
  // the gate again before the clock returns.
  logic startup_clk;
  ctrl_clock_gate startup_gate (.clk, .enable(!ready), .gated_clk(startup_clk));

  // reset synchroniser
  // Gating it is safe only because clk is pd-gated: a pd pulse inside the clock-high half
  // pulls clk low, which opens the gate's latch, so the release is seen on the next edge.
  logic [1:0] sync;
  always_ff @(negedge startup_clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  wire rst_n = sync[1];

  logic [4:0] hold_cnt;
  logic       seen;
  logic       armed;
  logic [2:0] rdy_cnt;
  logic       low_prev2;  // the sample before the last was low (shot_a holds the last)
  logic       high_prev;  // the last sample was high
  logic       strong_q;   // strong is an SV keyword
  // clocks since the last up-shift; it wraps to 0 as the hold ends, so the earliest
  // down-shift is GEAR_HOLD falling edges after the up-shift
  logic [$clog2(GEAR_HOLD)-1:0] gear_cnt;

  // sample use
  // The first sample after enable is ignored even outside the hold, because the latch may
  // still hold a result from before power-down.
  wire in_hold = (hold_cnt != 5'(HOLD));
  wire use_s   = seen && !in_hold;
  wire low     = use_s && cmp;
  wire high    = use_s && !cmp;

  // next state
  // Three lows or two highs in a row are read from the last samples rather than counted,
  // which saves two of the flops that are clocked in regulation.
  wire three_lows = low && shot_a && low_prev2;
  wire two_highs  = high && high_prev;
  wire ready_n    = ready || (armed && rdy_cnt == 3'(READY_DLY - 1));
  wire strong_n   = !ready_n   ? 1'b1 :
                    three_lows ? 1'b1 :
                    two_highs  ? 1'b0 : strong_q;

  // gear
  // An up-shift decides this clock's shot in 3x, and a shortfall is also three lows in a
  // row, so strong_n is already set and both slices fire.
  wire gear_hold  = (gear_cnt != '0);
  wire up_shift   = gear && (three_lows || !sup);
  wire down_shift = !gear && ready_n && sup && !gear_hold;
  wire gear_n     = down_shift || (gear && !up_shift);

  // start-up state
  always_ff @(negedge startup_clk or negedge rst_n)
    if (!rst_n) begin
      hold_cnt <= '0;
      seen     <= 1'b0;
      armed    <= 1'b0;
      rdy_cnt  <= '0;
      ready    <= 1'b0;
      byp      <= 1'b0;
    end else begin
      if (in_hold) hold_cnt <= hold_cnt + 5'd1;
      seen  <= 1'b1;
      armed <= armed || high;
      if (armed && !ready) rdy_cnt <= rdy_cnt + 3'd1;
      ready <= ready_n;
      byp   <= in_hold;
    end

  // regulation state
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      low_prev2 <= 1'b0;
      high_prev <= 1'b0;
      strong_q  <= 1'b1;
      shot_a    <= 1'b0;
      shot_b    <= 1'b0;
    end else begin
      low_prev2 <= shot_a;
      high_prev <= high;
      strong_q  <= strong_n;
      shot_a    <= low;
      shot_b    <= low && (strong_n || gear_n);
    end

  // gear clock
  // The gear flop and the hold counter take the falling edge through a gate of their own
  // that opens only at a gear change or while the hold counts, so neither is clocked in a
  // steady gear. The gate gets the inverted clock, which keeps its latch open in the high
  // half, because its enable depends on cmp and sup, which settle only after the rising edge.
  logic gear_clk;
  ctrl_clock_gate gear_gate (.clk(!clk), .enable(up_shift || down_shift || gear_hold), .gated_clk(gear_clk));

  always_ff @(posedge gear_clk or negedge rst_n)
    if (!rst_n) begin
      gear     <= 1'b0;
      gear_cnt <= '0;
    end else begin
      gear <= gear_n;
      if (up_shift || gear_hold) gear_cnt <= gear_cnt + 1'b1;
    end

endmodule

// Synthesis takes the kit's latch-based gate. Its latch is open while clk is low, so enable
// must settle within the low half after the falling edge that changes it.
module ctrl_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_q;
  always_latch
    if (!clk) enable_q = enable;
  assign gated_clk = clk && enable_q;
`endif

endmodule
