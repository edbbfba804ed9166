// sehold_checks.vh: the behavioural timing checks of the flop and synchroniser
// models of sehold.v, one copy for all of them. Each such module includes it
// in its body under `ifdef SEHOLD_BEHAV_CHECKS, after
//   `CELL_limits              (sehold_specify.vh) parameter real T_SETUP, T_HOLD,
//                             T_WIDTH_HI, T_WIDTH_LO: the specify block's $setup,
//                             $hold and $width numbers (a limit of 0 means the
//                             Liberty value is <= 0: no such violation can happen)
//   `define SEHOLD_STAGE1 ..  the first stage of its state register q
// A setup or hold violation makes the first stage X, a clock pulse-width
// violation every stage of q.
//
// For simulators that do not run the specify block's $setup/$hold/$width
// (Icarus Verilog): a violation prints a "SEHOLD_VIOLATION <check> <instance>"
// line and makes the state X.
  real t_d = -1.0e9, t_cr = -1.0e9, t_cf = -1.0e9;
  reg bad_r, bad_w;
  // Times here are whole ps (`timescale 1ns/1ps), but a difference of two
  // reals is not exact (14.000 - 13.483 < 0.517): intervals and limits are
  // compared in whole ps, so an edge exactly at the limit never fires.
  function lt_ps(input real dt, input real lim);
    lt_ps = $floor(dt * 1000.0 + 0.5) < $floor(lim * 1000.0 + 0.5);
  endfunction
  always @(D) begin
    if (lt_ps($realtime - t_cr, T_HOLD)) begin
      $display("SEHOLD_VIOLATION hold %m: D changed %0.4f ns after CLK rose (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_HOLD, $realtime);
      `SEHOLD_STAGE1 <= 1'bx;
    end
    t_d = $realtime;
  end
  always @(posedge CLK) begin
    bad_r = 1'b0; bad_w = 1'b0;
    if (lt_ps($realtime - t_d, T_SETUP)) begin
      $display("SEHOLD_VIOLATION setup %m: D changed %0.4f ns before CLK rose (limit %0.4f ns) at %0.4f ns",
               $realtime - t_d, T_SETUP, $realtime);
      bad_r = 1'b1;
    end
    if (lt_ps($realtime - t_cf, T_WIDTH_LO)) begin
      $display("SEHOLD_VIOLATION width_lo %m: CLK low for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cf, T_WIDTH_LO, $realtime);
      bad_w = 1'b1;
    end
    t_cr = $realtime;
    // #0: after this edge's own q <= D (inactive region before the NBA region)
    if (bad_r) #0 `SEHOLD_STAGE1 <= 1'bx;
    if (bad_w) #0 q <= 'bx;
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= 'bx;
    end
    t_cf = $realtime;
  end
`undef SEHOLD_STAGE1
