// Structural netlist for the Liberty gate check (char/check_sta.sh): one
// instance u_<cell> of every registered sehold cell.  Combinational cells
// form a chain from port in to port out; ties drive output ports; fill and
// tap cells sit alone; each flop and synchroniser takes D from port in and
// drives its own output port (a path in -> D and CLK -> Q -> port).
module sta_cells (input in, input clk, output out, output hi, output lo,
                  output q_acff_x1, output q_tgff_x1, output q_sync2_acff, output q_sync3_acff, output q_sync2_tgff, output q_sync3_tgff);
  wire n1, n2, n3, n4;
  sehold_inv_x1 u_sehold_inv_x1 (.A(in), .Y(n1));
  sehold_inv_x2 u_sehold_inv_x2 (.A(n1), .Y(n2));
  sehold_inv_x4 u_sehold_inv_x4 (.A(n2), .Y(n3));
  sehold_buf_x2 u_sehold_buf_x2 (.A(n3), .Y(n4));
  sehold_buf_x8 u_sehold_buf_x8 (.A(n4), .Y(out));
  sehold_tiehi  u_sehold_tiehi (.Y(hi));
  sehold_tielo  u_sehold_tielo (.Y(lo));
  sehold_fill_1 u_sehold_fill_1 ();
  sehold_fill_2 u_sehold_fill_2 ();
  sehold_fill_4 u_sehold_fill_4 ();
  sehold_tap    u_sehold_tap ();
  sehold_acff_x1 u_sehold_acff_x1 (.D(in), .CLK(clk), .Q(q_acff_x1));
  sehold_tgff_x1 u_sehold_tgff_x1 (.D(in), .CLK(clk), .Q(q_tgff_x1));
  sehold_sync2_acff u_sehold_sync2_acff (.D(in), .CLK(clk), .Q(q_sync2_acff));
  sehold_sync3_acff u_sehold_sync3_acff (.D(in), .CLK(clk), .Q(q_sync3_acff));
  sehold_sync2_tgff u_sehold_sync2_tgff (.D(in), .CLK(clk), .Q(q_sync2_tgff));
  sehold_sync3_tgff u_sehold_sync3_tgff (.D(in), .CLK(clk), .Q(q_sync3_tgff));
endmodule
