`timescale 1ns/1ps
module reset_tb;

  localparam real TCK = 50.0;  // 20 MHz

  logic clk = 1'b0, pd, cmp, sup;
  wire  shot_a, shot_b, ready, byp, gear;
  wire  [4:0] outs = {shot_a, shot_b, ready, byp, gear};

  // the rail's pd-gated clock
  wire ckc = clk && !pd;
  ctrl dut (.clk(ckc), .pd, .cmp, .sup, .shot_a, .shot_b, .ready, .byp, .gear);

  always #(TCK / 2) clk = ~clk;

  int    failures = 0, checks = 0;
  int    n_pass = 0, n_fail = 0;
  string scene = "power-up";

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL %s, %.3f ns: %s", scene, $realtime, what);
  endtask

  // power-up
  // pd comes up unknown and is asserted 1 ns later. The RTL resets on pd's edge, so the edge
  // stands for the level that silicon sees from the start.
  initial begin
    pd = 1'bx;
    #1 pd = 1'b1;
  end

  // unknown outputs
  // Checking starts at the first clk edge after pd. Each check waits 1 ps, so only a value
  // that outlives its own time step counts.
  bit armed = 1'b0;
  always @(clk) if (pd === 1'b1) armed = 1'b1;

  task automatic check_known(input string when);
    checks++;
    if ($isunknown(outs)) fail($sformatf("outputs %b (shot_a shot_b ready byp gear) %s", outs, when));
  endtask

  always @(outs) if (armed) fork #0.001 check_known("after a change"); join_none
  always @(clk or ckc or pd) if (armed) fork #0.001 check_known("after a clock or pd edge"); join_none

  // reset values
  always @(posedge pd) if (armed) fork
    #0.001 begin
      checks++;
      if (outs !== 5'b00000) fail($sformatf("outputs %b 1 ps after pd rose", outs));
    end
  join_none
  always @(clk) if (armed && pd === 1'b1) fork
    #0.001 begin
      checks++;
      if (pd === 1'b1 && outs !== 5'b00000) fail($sformatf("outputs %b while pd is high", outs));
    end
  join_none
  always @(negedge pd) if (armed) begin
    checks++;
    if (outs !== 5'b00000) fail($sformatf("outputs %b as pd fell", outs));
  end

  // release edges
  // Falling edges of the gated clock since pd was last high: the first two belong to the
  // synchroniser, the hold ends at the 18th, and the 19th is the first sample that is used.
  int rel = 0;
  always @(posedge pd) rel = 0;
  always @(negedge ckc) if (pd === 1'b0) rel++;

  // comparator and supply comparison
  // Every 7 ns, so that their changes walk through every phase of the clock. While pd is high
  // and until the 18th release edge their values are ignored, so they are driven unknown there
  // in the modes that ask for it. From then on each is a pseudo-random 0 or 1 (an x in a used
  // sample is a real x at the outputs).
  int unsigned state = 32'h2545_f491;
  int          mode = 0;
  string       mode_name[4] = '{"x", "z", "toggling", "mixed"};

  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  always begin
    int unsigned r;
    #7;
    r = next_random();
    if (pd !== 1'b0 || rel < 18)
      case (mode)
        0: begin cmp = 1'bx; sup = 1'bx; end
        1: begin cmp = 1'bz; sup = 1'bz; end
        2: begin cmp = r[9]; sup = r[21]; end
        default: begin
          cmp = r[10:9] == 2'd0 ? 1'bx : r[10:9] == 2'd1 ? 1'bz : r[11];
          sup = r[23:22] == 2'd0 ? 1'bx : r[23:22] == 2'd1 ? 1'bz : r[21];
        end
      endcase
    else begin
      cmp = r[9];
      sup = r[21];
    end
  end

  // one scenario
  // A held pd, a release, then the pulse under test at a given point of the start-up, then
  // a second release that must lead to a full start-up again (byp, then ready).
  localparam int TIMEOUT = 120;  // clocks from a release to ready, far above 2 + 16 + 8 + the first high

  task automatic restart(output bit saw_byp, output bit saw_ready);
    saw_byp = 1'b0;
    saw_ready = 1'b0;
    for (int k = 0; k < TIMEOUT && !saw_ready; k++) begin
      @(negedge clk);
      #1;
      if (byp === 1'b1) saw_byp = 1'b1;
      if (ready === 1'b1) saw_ready = 1'b1;
    end
  endtask

  task automatic scenario(input int where, input real phase, input real width);
    int f0;
    bit saw_byp, saw_ready;
    string where_name[4] = '{"synchroniser", "hold", "sampling", "ready"};
    f0 = failures;
    scene = $sformatf("pd %.3f ns, %.2f ns after a rising edge, in %s, cmp %s",
                      width, phase, where_name[where], mode_name[mode]);

    // held pd, then a release in the clock-low half
    @(posedge clk);
    #10 pd = 1'b1;
    repeat (2) @(posedge clk);
    #35 pd = 1'b0;

    case (where)
      0: wait (rel == 1);
      1: wait (rel == 10);
      2: wait (rel == 19);
      default: begin
        restart(saw_byp, saw_ready);
        if (!saw_ready) fail("ready did not rise after the first release");
        repeat (next_random() % 6) @(negedge clk);
      end
    endcase

    // the pulse under test
    @(posedge clk);
    #(phase) pd = 1'b1;
    #(width) pd = 1'b0;

    restart(saw_byp, saw_ready);
    if (!saw_byp) fail("no start-up hold (byp) after the release");
    if (!saw_ready) fail($sformatf("ready did not rise within %0d clocks of the release", TIMEOUT));

    if (failures == f0) n_pass++; else n_fail++;
  endtask

  // pulse lengths from a glitch to several clocks, placed across the whole clock
  real phases[11] = '{0.0, 0.01, 5.0, 12.0, 20.0, 24.99, 25.0, 25.01, 30.0, 40.0, 49.99};
  real widths[12] = '{0.01, 0.1, 1.0, 3.0, 12.0, 24.9, 25.0, 26.0, 50.0, 75.0, 150.0, 500.0};

  initial begin
    cmp = 1'bx;
    sup = 1'bx;
    #60;
    if (!armed) fail("checking never started");
    for (int where = 0; where < 4; where++)
      foreach (phases[i])
        foreach (widths[j]) begin
          mode = (where + i + j) % 4;
          scenario(where, phases[i], widths[j]);
        end
    $display("reset: %0d scenarios, %0d checks of the outputs", n_pass + n_fail, checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
