// palet_allcells -- a hand-written block that uses every PALET cell, for the
// project's OpenROAD flow (python -m palet.block palet_allcells).
//
// Every single-height cell (logic, DET flops, tri-state inverter, ties, the
// decap) and every double-height cell (up-shifters, enable up-shifter,
// down-shifter, isolation clamps, and the double-height tap, fills and VDDH NWell tie as
// instances of their own).  Row taps (palet_tap) are inserted by the flow,
// fillers (palet_fill_*) after routing.  VDD/VSS are connected by the flow
// (global_connect); VDDH is an explicit port wired to every 3.3 V cell.
module palet_allcells (
    input  wire clk, d0, d1, d2, in0, in1, in2, en,
    output wire q0, q1, q2, q3, q4, q5, bl, th, tl,
    output wire hv0, hv1, hv2, hv3, hv4, lv0,
    inout  wire VDDH
);
    wire n0, n1, n2, n3, n4, n5, n6, n7, n8, ck;

    // clock and data buffering
    palet_buf_2 u_ckbuf (.A(clk), .Y(ck));
    palet_inv_1 u_inv1_0 (.A(d0), .Y(n0));
    palet_inv_2 u_inv2_0 (.A(n0), .Y(n1));
    palet_buf_1 u_buf1_0 (.A(d1), .Y(n2));

    // the six dual-edge flops, one clock
    palet_fstspcdet_1 u_det0 (.D(n1), .CLK(ck), .Q(q0));
    palet_fstspcdet_2 u_det1 (.D(q0), .CLK(ck), .Q(q1));
    palet_sdet_1      u_det2 (.D(n2), .CLK(ck), .Q(q2));
    palet_sdet_2      u_det3 (.D(q2), .CLK(ck), .Q(q3));
    palet_tspcsdet_1  u_det4 (.D(d2), .CLK(ck), .Q(q4));
    palet_tspcsdet_2  u_det5 (.D(q4), .CLK(ck), .Q(q5));

    // read line driver
    palet_tinv_1 u_tinv (.A(q1), .E(en), .Y(bl));

    // constants
    palet_tiehi u_tiehi (.H(th));
    palet_tielo u_tielo (.L(tl));

    // 1.2 V -> 3.3 V and isolation
    palet_lsup_1   u_lsup1  (.A(in0), .X(hv0), .VDDH(VDDH));
    palet_lsup_4   u_lsup4  (.A(in1), .X(n3),  .VDDH(VDDH));
    palet_lsupen_1 u_lsupen (.A(in2), .EN(en), .X(hv1), .VDDH(VDDH));
    palet_buf_1    u_buf1_1 (.A(en), .Y(n4));
    palet_lsup_1   u_lsupe  (.A(n4), .X(n5), .VDDH(VDDH));
    palet_isolo_1  u_isolo  (.A(n3), .EN(n5), .X(hv2), .VDDH(VDDH));
    palet_isohi_1  u_isohi  (.A(n3), .EN(n5), .X(hv3), .VDDH(VDDH));
    palet_buf_1    u_buf1_2 (.A(q5), .Y(n6));
    palet_lsup_1   u_lsup1b (.A(n6), .X(hv4), .VDDH(VDDH));

    // 3.3 V -> 1.2 V
    palet_lsdn_1   u_lsdn   (.A(hv1), .X(lv0));

    // physical cells
    palet_decap_4  u_decap ();
    palet_dhtap    u_dhtap ();
    palet_dhfill_1 u_dhfill1 ();
    palet_dhfill_4 u_dhfill4 ();
    palet_vddhtie  u_vddhtie (.VDDH(VDDH));
endmodule
