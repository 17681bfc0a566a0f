// palet_example -- a small hand netlist for OpenROAD-flow-scripts (ihp-sg13g2)
// mixing PALET cells with kit cells.  The dual-edge flops are dont_use for
// synthesis (Yosys would map them as single-edge flops), so they are
// instantiated by hand and the netlist goes in as SYNTH_NETLIST_FILES.
//
// d0..d3 are captured on both CLK edges by four palet_fstspcdet_1; a little
// kit and PALET logic combines them; a second rank (two palet_tspcsdet_1, one
// palet_sdet_1 and, for comparison, one kit sg13g2_dfrbp_1 on the rising edge
// only) drives q0..q3.
module palet_example (
    input  wire clk,
    input  wire en,
    input  wire d0, d1, d2, d3,
    output wire q0, q1, q2, q3
);
    wire c0, c1, c2, c3;          // first rank
    wire a0, a1, a2, a3;          // logic
    wire r0, r1, r2, r3;          // second rank
    wire one;

    palet_fstspcdet_1 u_cap0 (.D(d0), .CLK(clk), .Q(c0));
    palet_fstspcdet_1 u_cap1 (.D(d1), .CLK(clk), .Q(c1));
    palet_fstspcdet_1 u_cap2 (.D(d2), .CLK(clk), .Q(c2));
    palet_fstspcdet_1 u_cap3 (.D(d3), .CLK(clk), .Q(c3));

    palet_inv_1    u_inv0  (.A(c0), .Y(a0));
    sg13g2_nand2_1 u_nand  (.A(c0), .B(c1), .Y(a1));
    sg13g2_xor2_1  u_xor   (.A(c2), .B(c3), .X(a2));
    sg13g2_and2_1  u_and   (.A(c3), .B(en), .X(a3));

    palet_tspcsdet_1 u_reg0 (.D(a0), .CLK(clk), .Q(r0));
    palet_tspcsdet_1 u_reg1 (.D(a1), .CLK(clk), .Q(r1));
    palet_sdet_1     u_reg2 (.D(a2), .CLK(clk), .Q(r2));
    palet_tiehi      u_one  (.H(one));
    sg13g2_dfrbp_1   u_reg3 (.D(a3), .CLK(clk), .RESET_B(one), .Q(r3), .Q_N());

    palet_buf_2    u_ob0 (.A(r0), .Y(q0));
    palet_buf_1    u_ob1 (.A(r1), .Y(q1));
    palet_inv_2    u_oi2 (.A(r2), .Y(q2));
    sg13g2_buf_2   u_ob3 (.A(r3), .X(q3));
endmodule
