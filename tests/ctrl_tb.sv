`timescale 1ns/1ps
// Self-checking testbench of rtl/ctrl.sv (Icarus, -g2012).
//
// +list=FILE names the case files (tests/cases/ctrl_*.txt), one a line. A case file holds
// one directive a line ('#' starts a comment):
//   case NAME                 start of a case (for the messages)
//   sup S                     the supply comparison from here to the end of the case, set
//                             with cmp: 0 or 1, or r (pseudo-random runs, random lines only);
//                             every case starts with 0
//   run R PD CMP [ABRY[G]]    R clocks; PD = 0 or 1 (set 10 ns after the rising edge),
//                             p (pd = 0, then a 3 ns pd pulse 10 ns after the falling edge) or
//                             h (pd = 0, then a 3 ns pd pulse 12 ns after the rising edge);
//                             CMP = the comparator latch (1 = low sample), set 3 ns after the
//                             rising edge; ABRYG = shot_a shot_b ready byp gear expected after
//                             each falling edge (x = any)
//   random SEED N             N clocks of pseudo-random cmp, with short pd pulses now and then
//   plant NAME Q VDD C I CLR  closed loop with a charge-per-clock plant: Q pC a slice a shot,
//                             vout from VDD V, C pF in all, I uA load; CLR = 1 if strong must
//                             clear in clocks 40-240 after enable, 0 if it must stay set
//
// Beside the case's own expectations, every clock is checked against a reference model
// of the rules, written from the sample history (not from counters):
//   hold  : byp = 1 at release edges 3..18 (edges 1 and 2 are the reset synchroniser's),
//           no shot before edge 19
//   R7    : no shot follows a high sample
//   shot_a: = low sample after the hold
//   R1    : shot_b = low and (strong or gear); strong = 1 while ready = 0, else set by the
//           latest three lows in a row, cleared by the latest two highs in a row
//   ready : 1 from 8 edges after the first high sample after the hold, until pd
//   gear  : 0 while ready = 0; from 3x, 2x where sup = 1 and no up-shift lies within the
//           last 63 samples; from 2x, 3x at the third low in a row or where sup = 0
//   pd    : all outputs 0 within 1 ns of pd rising (asynchronous assert)
//   reg   : outputs change only within 1 ns after a falling edge, or with pd
module ctrl_tb;

  localparam real TCK = 50.0;  // 20 MHz

  logic clk = 1'b0, pd, cmp = 1'b0, sup = 1'b0;
  wire  shot_a, shot_b, ready, byp, gear;

  // Power-up with pd asserted. The clock stands still in pd and the RTL's reset is
  // edge-triggered, so pd is given an edge at 1 ns to stand for the level seen in silicon.
  initial #1 pd = 1'b1;

  // the controller runs from the rail's pd-gated clock
  wire ckc = clk && !pd;
  ctrl dut (.clk(ckc), .pd, .cmp, .sup, .shot_a, .shot_b, .ready, .byp, .gear);

  always #(TCK / 2) clk = ~clk;

  int    failures = 0, checks = 0;
  int    n_pass = 0, n_fail = 0;  // cases
  int    case_f0 = -1;            // failures when the open case began, -1 if none is open
  string cname = "none";
  int    clock_no = 0;  // clocks since the start of the case

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s clock %0d: %s", cname, clock_no, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---------------------------------------------------------------- reference model
  localparam int MAXH = 1 << 16;
  bit   hist_low [MAXH];    // samples after the hold, since the last release
  bit   hist_rdy [MAXH];    // ready after each of those edges
  bit   hist_gear [MAXH];   // gear after each of those edges
  int   nh;                 // samples after the hold so far
  int   rel;                // falling edges since pd was last seen high
  int   first_high;         // index of the first high sample after the hold, or -1
  bit   e_shot_a, e_shot_b, e_ready, e_byp, e_strong, e_use, e_low, e_gear;
  byte  sup_mode = "0";     // the case's sup line: "0", "1" or "r"
  int   n_down, n_up, n_late_down;  // gear changes in the case, and down-shifts that ended a hold

  function automatic bit strong_at(input int n);
    // strong after sample n: walk back to the latest event that decides it
    for (int m = n; m >= 0; m--) begin
      if (!hist_rdy[m]) return 1'b1;
      if (m >= 2 && hist_low[m] && hist_low[m-1] && hist_low[m-2]) return 1'b1;
      if (m >= 1 && !hist_low[m] && !hist_low[m-1]) return 1'b0;
    end
    return 1'b1;  // not reached: sample 0 comes before ready
  endfunction

  function automatic bit three_lows_at(input int n);
    return n >= 2 && hist_low[n] && hist_low[n-1] && hist_low[n-2];
  endfunction

  function automatic bit up_shift_at(input int m);
    return m >= 1 && hist_gear[m-1] && !hist_gear[m];
  endfunction

  // gear after sample n, from the gear after the sample before it
  function automatic bit gear_at(input int n, input bit s);
    bit in_2x;
    if (!hist_rdy[n]) return 1'b0;
    in_2x = (n >= 1) && hist_gear[n-1];
    if (in_2x) return !(three_lows_at(n) || !s);
    if (!s) return 1'b0;
    for (int m = n - 63; m < n; m++)
      if (up_shift_at(m)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic ref_reset();
    rel = 0; nh = 0; first_high = -1;
  endtask

  initial ref_reset();
  always @(posedge pd) ref_reset();

  // on each falling edge, with pd and cmp as they stand at the edge
  task automatic ref_edge();
    if (pd) ref_reset();
    else rel++;
    e_byp = (rel >= 3 && rel <= 18);
    e_use = (rel >= 19);
    e_low = e_use && cmp;
    e_ready = 1'b0; e_strong = 1'b1; e_gear = 1'b0;
    if (e_use && nh < MAXH) begin
      hist_low[nh] = cmp;
      if (!cmp && first_high < 0) first_high = nh;
      e_ready = (first_high >= 0) && (nh - first_high >= 8);
      hist_rdy[nh] = e_ready;
      e_strong = strong_at(nh);
      e_gear = gear_at(nh, sup);
      hist_gear[nh] = e_gear;
      if (nh >= 1 && e_gear && !hist_gear[nh-1]) begin
        n_down++;
        if (nh >= 64 && up_shift_at(nh - 64)) n_late_down++;
      end
      if (up_shift_at(nh)) n_up++;
      nh++;
    end
    e_shot_a = e_low;
    e_shot_b = e_low && (e_strong || e_gear);
  endtask

  // just after each falling edge, once the flops have settled
  bit use_now, high_now;
  task automatic ref_check();
    check(!(use_now && high_now && (shot_a || shot_b)),
          $sformatf("R7: shot after a high sample (shot_a %b shot_b %b)", shot_a, shot_b));
    check(use_now || (!shot_a && !shot_b),
          $sformatf("hold: shot before the hold ended (release edge %0d)", rel));
    check(shot_a === e_shot_a, $sformatf("shot_a %b, expected %b", shot_a, e_shot_a));
    check(shot_b === e_shot_b,
          $sformatf("R1: shot_b %b, expected %b (strong %b, gear %b, ready %b)", shot_b, e_shot_b, e_strong,
                    e_gear, e_ready));
    check(gear === e_gear, $sformatf("gear %b, expected %b (sup %b)", gear, e_gear, sup));
    check(ready === e_ready, $sformatf("ready %b, expected %b", ready, e_ready));
    check(byp === e_byp, $sformatf("byp %b, expected %b (release edge %0d)", byp, e_byp, rel));
  endtask

  // ---------------------------------------------------------------- timing checks
  // clk starts low and toggles every TCK/2: the falling edges fall at multiples of TCK
  always @(shot_a or shot_b or ready or byp or gear) begin
    realtime since_fall;
    since_fall = $realtime - TCK * $floor($realtime / TCK);
    if ($realtime > 0 && !pd && since_fall > 1.0)
      fail($sformatf("reg: an output changed %.1f ns after the falling edge", since_fall));
  end

  always @(posedge pd) begin
    #1;
    check({shot_a, shot_b, ready, byp, gear} === 5'b00000,
          $sformatf("pd: outputs %b%b%b%b%b 1 ns after pd rose", shot_a, shot_b, ready, byp, gear));
  end

  // ---------------------------------------------------------------- one clock
  // The clock starts at a rising edge; the comparator's latch changes 3 ns after it.
  task automatic one_clock(input byte pdc, input bit c, input string exp, input bit s = sup_mode == "1");
    @(posedge clk);
    clock_no++;
    #3 cmp = c;
    sup = s;
    #7 if (pdc == "1") pd = 1'b1; else pd = 1'b0;
    if (pdc == "h") begin
      #2 pd = 1'b1;
      #3 pd = 1'b0;
    end
    @(negedge clk);
    ref_edge();
    use_now = e_use; high_now = !cmp;
    #5 ref_check();
    if (exp.len() >= 4) begin
      logic [4:0] got;
      string      shown;
      got = {shot_a, shot_b, ready, byp, gear};
      shown = $sformatf("%b", got);
      shown = shown.substr(0, exp.len() - 1);
      for (int i = 0; i < exp.len(); i++)
        if (exp[i] != "x")
          check(got[4-i] === (exp[i] == "1"),
                $sformatf("case expects %s (shot_a shot_b ready byp gear), got %s", exp, shown));
    end
    if (pdc == "p") begin
      #5 pd = 1'b1;
      #3 pd = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------- random stimuli
  task automatic run_random(input int seed, input int n);
    logic [15:0] lfsr;
    bit s;
    lfsr = 16'(seed) | 16'h1;
    s = (sup_mode == "1");
    for (int k = 0; k < n; k++) begin
      byte pdc;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      pdc = (lfsr[11:4] == 8'd0) ? "p" : (lfsr[15:9] == 7'd0) ? "1" : "0";
      // sup changes about every 100 clocks, so that holds both run out and are cut short
      if (sup_mode == "r" && lfsr[14:8] == 7'd0) s = !s;
      // runs of lows and highs, as a regulating loop gives
      one_clock(pdc, lfsr[1] ^ (lfsr[2] & lfsr[3]), "", s);
    end
  endtask

  // ---------------------------------------------------------------- closed loop
  // Charge per clock: the comparator decides on vout at the rising edge; the shots land
  // 4 ns after the falling edge; the load drains I continuously; byp holds vout at vdd.
  real vout, t_last;
  real p_q, p_vdd, p_c, p_i;

  task automatic drain();
    vout = vout - p_i * ($realtime - t_last) * 1e-9 / p_c;
    t_last = $realtime;
    if (byp && vout < p_vdd) vout = p_vdd;
  endtask

  task automatic run_plant(input string pname, input real q_pc, input real vdd_v,
                           input real c_pf, input real i_ua, input int clears);
    real vmin, vmax, rmin, rmax;
    int  t_ready, n_a, n_ab, n_a_only_late, n_ab_late;
    p_q = q_pc * 1e-12; p_vdd = vdd_v; p_c = c_pf * 1e-12; p_i = i_ua * 1e-6;
    vmin = 1e9; vmax = -1e9; rmin = 1e9; rmax = -1e9;
    t_ready = -1; n_a = 0; n_ab = 0; n_a_only_late = 0; n_ab_late = 0;
    // power-down, vout at vdd
    for (int k = 0; k < 3; k++) one_clock("1", 1'b0, "0000");
    vout = p_vdd; t_last = $realtime;
    // enable: pd falls in the first of these clocks
    for (int k = 1; k <= 240; k++) begin
      @(posedge clk);
      clock_no++;
      drain();
      #3 cmp = (vout < 2.0);
      sup = (sup_mode == "1");
      #7 pd = 1'b0;
      @(negedge clk);
      ref_edge();
      use_now = e_use; high_now = !cmp;
      #4 drain();
      // the load ramps vout down between deliveries: the valley is just before one,
      // the peak just after it
      if (k > 40) begin
        if (vout < vmin) vmin = vout;
        if (ready && vout < rmin) rmin = vout;
      end
      vout = vout + (int'(shot_a) + int'(shot_b)) * p_q / p_c;
      if (k > 40) begin
        if (vout > vmax) vmax = vout;
        if (ready && vout > rmax) rmax = vout;
        if (shot_a) n_a++;
        if (shot_a && shot_b) n_ab++;
        if (ready && shot_a && !shot_b) n_a_only_late++;
        if (ready && shot_a && shot_b) n_ab_late++;
      end
      if (ready && t_ready < 0) t_ready = k;
      #1 ref_check();
    end
    check(t_ready > 0, $sformatf("plant %s: ready never rose in 240 clocks", pname));
    if (clears)
      check(n_a_only_late > 0,
            $sformatf("plant %s: strong never cleared in clocks 40-240 (%0d double shots after ready)",
                      pname, n_ab_late));
    else
      check(n_a_only_late == 0,
            $sformatf("plant %s: strong cleared in clocks 40-240 (%0d single shots after ready)",
                      pname, n_a_only_late));
    $display("info: plant %s (%.1f pC a slice, vdd %.2f V, %.0f pF, %.0f uA): ready at clock %0d;",
             pname, q_pc, vdd_v, c_pf, i_ua, t_ready);
    $display("info:   clocks 40-240: vout %.4f to %.4f V, %.1f mV pp; shots a %0d, a and b %0d",
             vmin, vmax, (vmax - vmin) * 1e3, n_a, n_ab);
    if (rmax > rmin)
      $display("info:   after ready: vout %.4f to %.4f V, ripple %.1f mV pp; single shots %0d, double %0d",
               rmin, rmax, (rmax - rmin) * 1e3, n_a_only_late, n_ab_late);
  endtask

  // ---------------------------------------------------------------- case files
  task automatic close_case();
    if (case_f0 >= 0) begin
      if (n_down > 0)
        $display("info: %s: %0d down-shifts (%0d at the end of a hold), %0d up-shifts", cname, n_down,
                 n_late_down, n_up);
      if (failures == case_f0) n_pass++; else n_fail++;
    end
    case_f0 = -1;
  endtask

  task automatic run_file(input string path);
    int    fd, code, r, seed, clr;
    string line, word, a1, a2, a3, a4;
    real   q, v, c, i;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open case file %s", path));
      return;
    end
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      // cut the comment and skip blank lines
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin line = line.substr(0, k - 1); break; end
      word = "";
      code = $sscanf(line, "%s", word);
      if (code < 1 || word == "") continue;
      if (word == "case") begin
        code = $sscanf(line, "%s %s", word, a1);
        close_case();
        cname = a1; clock_no = 0; case_f0 = failures; sup_mode = "0";
        n_down = 0; n_up = 0; n_late_down = 0;
      end else if (word == "sup") begin
        code = $sscanf(line, "%s %s", word, a1);
        if (code < 2 || !(a1 == "0" || a1 == "1" || a1 == "r")) fail($sformatf("%s: bad line: %s", path, line));
        else sup_mode = a1[0];
      end else if (word == "run") begin
        a4 = "";
        code = $sscanf(line, "%s %d %s %s %s", word, r, a2, a3, a4);
        if (code < 4 || !(a2 == "0" || a2 == "1" || a2 == "p" || a2 == "h") || !(a3 == "0" || a3 == "1") ||
            !(a4 == "" || a4.len() == 4 || a4.len() == 5) || sup_mode == "r")
          fail($sformatf("%s: bad line: %s", path, line));
        else
          for (int k = 0; k < r; k++) one_clock(a2[0], a3 == "1", a4);
      end else if (word == "random") begin
        code = $sscanf(line, "%s %d %d", word, seed, r);
        if (code < 3) fail($sformatf("%s: bad line: %s", path, line));
        else run_random(seed, r);
      end else if (word == "plant") begin
        code = $sscanf(line, "%s %s %f %f %f %f %d", word, a1, q, v, c, i, clr);
        if (code < 7) fail($sformatf("%s: bad line: %s", path, line));
        else run_plant(a1, q, v, c, i, clr);
      end else
        fail($sformatf("%s: unknown directive: %s", path, line));
    end
    $fclose(fd);
    close_case();
  endtask

  initial begin
    string list, path;
    int    fd, code, nfiles;
    nfiles = 0;
    if (!$value$plusargs("list=%s", list)) begin
      fail("no +list=FILE of case files");
    end else begin
      fd = $fopen(list, "r");
      if (fd == 0) fail($sformatf("cannot open the list %s", list));
      else begin
        while ($fscanf(fd, "%s", path) == 1) begin
          nfiles++;
          run_file(path);
        end
        $fclose(fd);
      end
      if (nfiles == 0) fail("no case files in the list");
    end
    if (n_pass + n_fail == 0) fail("no case ran");
    $display("%0d checks in %0d cases from %0d case files", checks, n_pass + n_fail, nfiles);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
