// Icarus test bench of the behavioural timing checks of one sehold flop or
// synchroniser model (views/verilog/sehold.v compiled with
// -DSEHOLD_BEHAV_CHECKS and -I views/verilog: its checks are sehold_checks.vh).
// Run by char/check_behav.tcl, which passes
//   -DCELL=<module> -DLAT=<latency: 1 flop, 2 sync2, 3 sync3>
// and judges the printed lines: "PHASE <name>" starts a phase; the model
// prints "SEHOLD_VIOLATION <check> ..."; this bench prints "TBFAIL ..." when Q
// is not what it must be, and "TBDONE" at the end.
// Phases:
//   clean     random D, 10 ns clock, D 2.5 ns before the rising edges;
//             then D toggling 1.5 x the setup limit before and 1.5 x the
//             hold limit after edges, clock high and low phases 1.5 x the
//             width limits: no violation, Q = D delayed by LAT edges
//   setup     D changes T_SETUP/2 before an edge
//   hold      D changes T_HOLD/2 after an edge
//   width_hi  a CLK high pulse T_WIDTH_HI/2 wide
//   width_lo  a CLK low phase T_WIDTH_LO/2 wide
// A phase whose limit is 0 is skipped (NOLIMIT line; see below).
// In each violation phase Q must be X after LAT-1 further clean edges, and
// known again after LAT+1 clean edges with D held.
// With -DSEHOLD_TB_EDGES (char/check_behav_edges.tcl) the phases above are
// replaced by edge phases: each limit L, a whole number of ps, is approached
// at REPS different absolute times (the k-th repetition starts k x 1.111 ns
// later), "PHASE <check>_at_<k>" exactly at L (D edge L before / after the
// rising edge, a CLK high or low phase L wide) and "PHASE <check>_past_<k>"
// 1 ps inside it (L - 1 ps); after an at phase Q must be D delayed by LAT
// edges, after a past phase X then known again as above.
`timescale 1ns/1ps
module tb;
  localparam LATMAX = 3;
  reg D = 1'b0, CLK = 1'b0;
  wire Q;
  `CELL dut (.D(D), .CLK(CLK), .Q(Q));

  real ts, th, twh, twl;
  reg [LATMAX-1:0] pipe;        // pipe[k]: D at the (k+1)-th last rising edge
  integer i, seed;

  // Every cycle task starts and ends with CLK low for at least 5 ns.
  task rise; begin CLK = 1'b1; pipe = {pipe[LATMAX-2:0], D}; end endtask
  // clean: D takes d 2.5 ns before the rising edge, 10 ns period
  task cycle(input reg d);
    begin #2.5 D = d; #2.5 rise; #5 CLK = 1'b0; #5; end
  endtask
  // D toggles dt before the rising edge
  task cyc_setup(input real dt);
    begin #(5.0 - dt) D = ~D; #(dt) rise; #5 CLK = 1'b0; #5; end
  endtask
  // D toggles dt after the rising edge
  task cyc_hold(input real dt);
    begin #5 rise; #(dt) D = ~D; #(5.0 - dt) CLK = 1'b0; #5; end
  endtask
  // a clock high pulse w wide
  task cyc_whi(input real w);
    begin #5 rise; #(w) CLK = 1'b0; #5; end
  endtask
  // a clock low phase w wide between two rising edges
  task cyc_wlo(input real w);
    begin #5 rise; #5 CLK = 1'b0; #(w) rise; #5 CLK = 1'b0; #5; end
  endtask
  task expect_known;
    if (Q !== pipe[`LAT-1])
      $display("TBFAIL %0.3f ns: Q = %b, expected %b", $realtime, Q, pipe[`LAT-1]);
  endtask
  // after a violation: LAT-1 more clean edges, then Q must be X; LAT+1 more
  // edges with D held make it known again
  task expect_x_then_recover;
    begin
      for (i = 0; i < `LAT-1; i = i + 1) cycle(D);
      if (Q !== 1'bx) $display("TBFAIL %0.3f ns: Q = %b after the violation, expected x", $realtime, Q);
      for (i = 0; i < `LAT+1; i = i + 1) cycle(D);
      if (Q !== D) $display("TBFAIL %0.3f ns: Q = %b after recovery, expected %b", $realtime, Q, D);
    end
  endtask
  // A limit of 0 (the Liberty value is <= 0) cannot be violated: the bench
  // says so (NOLIMIT) and skips that violation; char/check_behav.tcl then
  // runs the bench again with that limit forced positive by defparam
  // (-DFORCE_<CHECK>=value) to prove the check itself.
`ifdef FORCE_SETUP
  defparam dut.T_SETUP = `FORCE_SETUP;
`endif
`ifdef FORCE_HOLD
  defparam dut.T_HOLD = `FORCE_HOLD;
`endif
`ifdef FORCE_WIDTH_HI
  defparam dut.T_WIDTH_HI = `FORCE_WIDTH_HI;
`endif
`ifdef FORCE_WIDTH_LO
  defparam dut.T_WIDTH_LO = `FORCE_WIDTH_LO;
`endif

`ifdef SEHOLD_TB_EDGES
`ifndef REPS
`define REPS 20
`endif
  integer k, lp_s, lp_h, lp_wh, lp_wl;
  // a limit in whole ps (the model's parameters are printed to 1 ps)
  function integer to_ps(input real v);
    begin
      to_ps = $rtoi(v * 1000.0 + 0.5);
      if (v * 1000.0 - to_ps > 1.0e-6 || to_ps - v * 1000.0 > 1.0e-6)
        $display("TBFAIL limit %0.6f ns is not a whole number of ps", v);
    end
  endfunction
  task edges;
    begin
      lp_s = to_ps(ts); lp_h = to_ps(th); lp_wh = to_ps(twh); lp_wl = to_ps(twl);
      $display("EDGES reps %0d limits_ps setup %0d hold %0d width_hi %0d width_lo %0d",
               `REPS, lp_s, lp_h, lp_wh, lp_wl);
      for (i = 0; i < `LAT + 1; i = i + 1) cycle(1'b0);
      for (k = 0; k < `REPS; k = k + 1) begin
        #(k * 1.111);
        $display("PHASE setup_at_%0d", k);     cyc_setup(lp_s / 1000.0); expect_known;
        if (lp_s > 0) begin
          $display("PHASE setup_past_%0d", k); cyc_setup((lp_s - 1) / 1000.0); expect_x_then_recover;
        end
        $display("PHASE hold_at_%0d", k);      cyc_hold(lp_h / 1000.0); expect_known;
        if (lp_h > 0) begin
          $display("PHASE hold_past_%0d", k);  cyc_hold((lp_h - 1) / 1000.0); expect_x_then_recover;
        end
        $display("PHASE width_hi_at_%0d", k);  cyc_whi(lp_wh / 1000.0); expect_known;
        if (lp_wh > 0) begin
          $display("PHASE width_hi_past_%0d", k); cyc_whi((lp_wh - 1) / 1000.0); expect_x_then_recover;
        end
        $display("PHASE width_lo_at_%0d", k);  cyc_wlo(lp_wl / 1000.0); expect_known;
        if (lp_wl > 0) begin
          $display("PHASE width_lo_past_%0d", k); cyc_wlo((lp_wl - 1) / 1000.0); expect_x_then_recover;
        end
        $display("PHASE rest_%0d", k);
        cycle(D); expect_known;
      end
    end
  endtask
`endif

  initial begin
    ts = dut.T_SETUP; th = dut.T_HOLD; twh = dut.T_WIDTH_HI; twl = dut.T_WIDTH_LO;
    $display("LIMITS latency %0d setup %0.4f hold %0.4f width_hi %0.4f width_lo %0.4f",
             `LAT, ts, th, twh, twl);
    if (!(ts > 0.0)) $display("NOLIMIT setup");
    if (!(th > 0.0)) $display("NOLIMIT hold");
    if (!(twh > 0.0)) $display("NOLIMIT width_hi");
    if (!(twl > 0.0)) $display("NOLIMIT width_lo");
    if (ts < 0.0 || th < 0.0 || twh < 0.0 || twl < 0.0)
      $display("TBFAIL a limit is negative (the model clamps limits at 0)");
    if (ts >= 4.0 || th >= 4.0 || twh >= 4.0 || twl >= 4.0)
      $display("TBFAIL a limit is 4 ns or more: this bench's 10 ns cycles do not fit");
    seed = 5;
    pipe = 0;
    #10;
`ifdef SEHOLD_TB_EDGES
    edges;
`else
    $display("PHASE clean");
    for (i = 0; i < `LAT + 1; i = i + 1) cycle(1'b0);
    for (i = 0; i < 40; i = i + 1) begin cycle($random(seed)); expect_known; end
    // (a zero limit: 10 ps margin instead of 1.5 x the limit)
    repeat (4) begin cyc_setup(ts > 0.0 ? 1.5*ts : 0.01); expect_known; end
    repeat (4) begin cyc_hold(th > 0.0 ? 1.5*th : 0.01); expect_known; end
    repeat (4) begin cyc_whi(twh > 0.0 ? 1.5*twh : 0.01); expect_known; end
    repeat (4) begin cyc_wlo(twl > 0.0 ? 1.5*twl : 0.01); expect_known; end
    $display("PHASE setup");
    if (ts > 0.0) begin cyc_setup(0.5*ts); expect_x_then_recover; end
    $display("PHASE hold");
    if (th > 0.0) begin cyc_hold(0.5*th); expect_x_then_recover; end
    $display("PHASE width_hi");
    if (twh > 0.0) begin cyc_whi(0.5*twh); expect_x_then_recover; end
    $display("PHASE width_lo");
    if (twl > 0.0) begin cyc_wlo(0.5*twl); expect_x_then_recover; end
`endif
    $display("PHASE end");
    $display("TBDONE");
    $finish;
  end
endmodule
