// sehold standard-cell library: functional Verilog models (IHP SG13G2).
//
// One self-contained module per cell; append new cells as new modules at the
// end. No shared macros or includes: each module stands alone.
//
// Conventions
// - Port names are the cell's LEF/CDL pin names. Supplies VDD/VSS are not
//   ports (as in the kit's sg13g2_stdcell.v); fill and tap cells therefore
//   are empty modules with no ports and no logic: they exist so that netlists
//   that instantiate them (physical-only cells) elaborate.
// - `specify` delays: PLACEHOLDER values (not characterised). They are to be
//   replaced from the Liberty characterisation; until then do not use them
//   for timing sign-off. Rise and fall are given as (rise, fall) in ns.
// - The gate (sim/) takes each cell's expected output from these modules,
//   run in Icarus Verilog (iverilog -g2012), and compares the extracted-
//   netlist simulation against it.
`timescale 1ns/1ps

// Y = !A, drive X1
module sehold_inv_x1 (input A, output Y);
  not (Y, A);
  specify
    (A => Y) = (0.151, 0.141);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
endmodule

// Y = !A, drive X2
module sehold_inv_x2 (input A, output Y);
  not (Y, A);
  specify
    (A => Y) = (0.111, 0.105);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
endmodule

// Y = !A, drive X4
module sehold_inv_x4 (input A, output Y);
  not (Y, A);
  specify
    (A => Y) = (0.083, 0.081);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
endmodule

// Y = A, drive X2
module sehold_buf_x2 (input A, output Y);
  buf (Y, A);
  specify
    (A => Y) = (0.161, 0.166);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
endmodule

// Y = A, drive X8
module sehold_buf_x8 (input A, output Y);
  buf (Y, A);
  specify
    (A => Y) = (0.141, 0.149);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
endmodule

// Y = 1 (tie-high)
module sehold_tiehi (output Y);
  assign Y = 1'b1;
endmodule

// Y = 0 (tie-low)
module sehold_tielo (output Y);
  assign Y = 1'b0;
endmodule

// Fillers: physical only, no logic, no ports (supplies are implicit).
module sehold_fill_1 ();
endmodule

module sehold_fill_2 ();
endmodule

module sehold_fill_4 ();
endmodule

// Row-end tap cell (ntap to VDD, ptap to VSS): physical only, no logic.
module sehold_tap ();
endmodule

// Positive-edge D flip-flop, adaptive-coupling (ACFF), single-phase clock
// (no local clock buffer): Q takes D at the rising CLK edge. A setup or hold
// violation on D makes Q unknown (X).
module sehold_acff_x1 (input D, input CLK, output Q);
  reg q;
  reg notifier;
  always @(posedge CLK) q <= D;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  specify
    (posedge CLK => (Q +: D)) = (0.374, 0.332);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.517, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.000, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.402, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.357, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.517;     // = $setup
  parameter real T_HOLD = 0.000;      // = $hold
  parameter real T_WIDTH_HI = 0.402;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.357;  // = $width(negedge CLK)
  real t_d = -1.0e9, t_cr = -1.0e9, t_cf = -1.0e9;
  reg bad_r;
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
      q <= 1'bx;
    end
    t_d = $realtime;
  end
  always @(posedge CLK) begin
    bad_r = 1'b0;
    if (lt_ps($realtime - t_d, T_SETUP)) begin
      $display("SEHOLD_VIOLATION setup %m: D changed %0.4f ns before CLK rose (limit %0.4f ns) at %0.4f ns",
               $realtime - t_d, T_SETUP, $realtime);
      bad_r = 1'b1;
    end
    if (lt_ps($realtime - t_cf, T_WIDTH_LO)) begin
      $display("SEHOLD_VIOLATION width_lo %m: CLK low for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cf, T_WIDTH_LO, $realtime);
      bad_r = 1'b1;
    end
    t_cr = $realtime;
    // #0: after this edge's own q <= D (inactive region before the NBA region)
    if (bad_r) #0 q <= 1'bx;
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= 1'bx;
    end
    t_cf = $realtime;
  end
`endif
endmodule

// Positive-edge D flip-flop, transmission-gate master-slave (TGFF) with its
// local clock inverters: Q takes D at the rising CLK edge. A setup or hold
// violation on D makes Q unknown (X).
module sehold_tgff_x1 (input D, input CLK, output Q);
  reg q;
  reg notifier;
  always @(posedge CLK) q <= D;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  specify
    (posedge CLK => (Q +: D)) = (0.354, 0.425);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.115, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.038, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.253, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.280, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.115;     // = $setup
  parameter real T_HOLD = 0.038;      // = $hold
  parameter real T_WIDTH_HI = 0.253;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.280;  // = $width(negedge CLK)
  real t_d = -1.0e9, t_cr = -1.0e9, t_cf = -1.0e9;
  reg bad_r;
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
      q <= 1'bx;
    end
    t_d = $realtime;
  end
  always @(posedge CLK) begin
    bad_r = 1'b0;
    if (lt_ps($realtime - t_d, T_SETUP)) begin
      $display("SEHOLD_VIOLATION setup %m: D changed %0.4f ns before CLK rose (limit %0.4f ns) at %0.4f ns",
               $realtime - t_d, T_SETUP, $realtime);
      bad_r = 1'b1;
    end
    if (lt_ps($realtime - t_cf, T_WIDTH_LO)) begin
      $display("SEHOLD_VIOLATION width_lo %m: CLK low for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cf, T_WIDTH_LO, $realtime);
      bad_r = 1'b1;
    end
    t_cr = $realtime;
    // #0: after this edge's own q <= D (inactive region before the NBA region)
    if (bad_r) #0 q <= 1'bx;
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= 1'bx;
    end
    t_cf = $realtime;
  end
`endif
endmodule

// 2-stage synchroniser of adaptive-coupling flip-flops (ACFF, single-phase clock): Q follows D
// after 2 rising CLK edges (a shift register of 2 flops). D is the
// asynchronous input: a setup or hold violation leaves the first stage
// unknown (X), which reaches Q 1 edge later (metastability is not modelled
// beyond that; its resolution is characterised in reports/metastability.md).
// A CLK pulse-width violation makes every stage X.
module sehold_sync2_acff (input D, input CLK, output Q);
  reg [1:0] q;  // q[0]: first stage
  reg notifier;
  always @(posedge CLK) q <= {q[0:0], D};
  always @(notifier) q[0] <= 1'bx;
  buf (Q, q[1]);
  specify
    (posedge CLK => (Q +: D)) = (0.398, 0.347);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.502, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.000, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.422, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.372, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.502;     // = $setup
  parameter real T_HOLD = 0.000;      // = $hold
  parameter real T_WIDTH_HI = 0.422;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.372;  // = $width(negedge CLK)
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
      q[0] <= 1'bx;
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
    if (bad_r) #0 q[0] <= 1'bx;
    if (bad_w) #0 q <= {2{1'bx}};
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= {2{1'bx}};
    end
    t_cf = $realtime;
  end
`endif
endmodule

// 3-stage synchroniser of adaptive-coupling flip-flops (ACFF, single-phase clock): Q follows D
// after 3 rising CLK edges (a shift register of 3 flops). D is the
// asynchronous input: a setup or hold violation leaves the first stage
// unknown (X), which reaches Q 2 edges later (metastability is not modelled
// beyond that; its resolution is characterised in reports/metastability.md).
// A CLK pulse-width violation makes every stage X.
module sehold_sync3_acff (input D, input CLK, output Q);
  reg [2:0] q;  // q[0]: first stage
  reg notifier;
  always @(posedge CLK) q <= {q[1:0], D};
  always @(notifier) q[0] <= 1'bx;
  buf (Q, q[2]);
  specify
    (posedge CLK => (Q +: D)) = (0.397, 0.346);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.502, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.000, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.421, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.373, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.502;     // = $setup
  parameter real T_HOLD = 0.000;      // = $hold
  parameter real T_WIDTH_HI = 0.421;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.373;  // = $width(negedge CLK)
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
      q[0] <= 1'bx;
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
    if (bad_r) #0 q[0] <= 1'bx;
    if (bad_w) #0 q <= {3{1'bx}};
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= {3{1'bx}};
    end
    t_cf = $realtime;
  end
`endif
endmodule

// 2-stage synchroniser of transmission-gate master-slave flip-flops (TGFF): Q follows D
// after 2 rising CLK edges (a shift register of 2 flops). D is the
// asynchronous input: a setup or hold violation leaves the first stage
// unknown (X), which reaches Q 1 edge later (metastability is not modelled
// beyond that; its resolution is characterised in reports/metastability.md).
// A CLK pulse-width violation makes every stage X.
module sehold_sync2_tgff (input D, input CLK, output Q);
  reg [1:0] q;  // q[0]: first stage
  reg notifier;
  always @(posedge CLK) q <= {q[0:0], D};
  always @(notifier) q[0] <= 1'bx;
  buf (Q, q[1]);
  specify
    (posedge CLK => (Q +: D)) = (0.372, 0.454);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.073, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.044, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.270, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.292, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.073;     // = $setup
  parameter real T_HOLD = 0.044;      // = $hold
  parameter real T_WIDTH_HI = 0.270;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.292;  // = $width(negedge CLK)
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
      q[0] <= 1'bx;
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
    if (bad_r) #0 q[0] <= 1'bx;
    if (bad_w) #0 q <= {2{1'bx}};
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= {2{1'bx}};
    end
    t_cf = $realtime;
  end
`endif
endmodule

// 3-stage synchroniser of transmission-gate master-slave flip-flops (TGFF): Q follows D
// after 3 rising CLK edges (a shift register of 3 flops). D is the
// asynchronous input: a setup or hold violation leaves the first stage
// unknown (X), which reaches Q 2 edges later (metastability is not modelled
// beyond that; its resolution is characterised in reports/metastability.md).
// A CLK pulse-width violation makes every stage X.
module sehold_sync3_tgff (input D, input CLK, output Q);
  reg [2:0] q;  // q[0]: first stage
  reg notifier;
  always @(posedge CLK) q <= {q[1:0], D};
  always @(notifier) q[0] <= 1'bx;
  buf (Q, q[2]);
  specify
    (posedge CLK => (Q +: D)) = (0.372, 0.454);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $setup(D, posedge CLK, 0.073, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $hold(posedge CLK, D, 0.044, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(posedge CLK, 0.270, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
    $width(negedge CLK, 0.292, 0, notifier);  // tt 27 C Liberty, slew 0.2 ns, load 0.02 pF (make verilog-delays)
  endspecify
`ifdef SEHOLD_BEHAV_CHECKS
  // Behavioural timing checks for simulators that do not run the specify
  // block's $setup/$hold/$width (Icarus Verilog): a violation prints a
  // "SEHOLD_VIOLATION <check> <instance>" line and makes the state X.
  // Limits copied from the specify block by `make verilog-delays` (a limit
  // of 0 means the Liberty value is <= 0: no such violation can happen).
  parameter real T_SETUP = 0.073;     // = $setup
  parameter real T_HOLD = 0.044;      // = $hold
  parameter real T_WIDTH_HI = 0.270;  // = $width(posedge CLK)
  parameter real T_WIDTH_LO = 0.292;  // = $width(negedge CLK)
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
      q[0] <= 1'bx;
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
    if (bad_r) #0 q[0] <= 1'bx;
    if (bad_w) #0 q <= {3{1'bx}};
  end
  always @(negedge CLK) begin
    if (lt_ps($realtime - t_cr, T_WIDTH_HI)) begin
      $display("SEHOLD_VIOLATION width_hi %m: CLK high for %0.4f ns (limit %0.4f ns) at %0.4f ns",
               $realtime - t_cr, T_WIDTH_HI, $realtime);
      q <= {3{1'bx}};
    end
    t_cf = $realtime;
  end
`endif
endmodule
