// A cut of a final netlist in the flow's form, written for the flow bench's tests: seven logic
// cells (four RVT, two LVT, one SLVT) beside a tap, a tie and a fill cell that carry no timing.
module tunvik_logic (clk, a, b, y);
 input clk;
 input a;
 input b;
 output y;

 wire n1;
 wire n2;
 wire n3;

 TAPCELL_ASAP7_75t_R TAP_0 ();
 TIEHIx1_ASAP7_75t_R tie_1 (.H(n3));
 FILLERxp5_ASAP7_75t_R FILLER_0 ();
 INVx1_ASAP7_75t_R _101_ (.A(a),
    .Y(n1));
 NAND2xp5_ASAP7_75t_R _102_ (.A(n1),
    .B(b),
    .Y(n2));
 BUFx2_ASAP7_75t_R place7 (.A(n2),
    .Y(y));
 DFFHQNx1_ASAP7_75t_R \state[0]$_DFF_P_  (.CLK(clk),
    .D(n2),
    .QN(n3));
 AO21x1_ASAP7_75t_L _103_ (.A1(a),
    .A2(b),
    .B(n1),
    .Y(n3));
 OA21x2_ASAP7_75t_L _104_ (.A1(a),
    .A2(b),
    .B(n1),
    .Y(n2));
 XOR2xp5_ASAP7_75t_SL _105_ (.A(a),
    .B(b),
    .Y(n1));
endmodule
