/* A small gate-level netlist in the form of the flow's routed netlist (6_final.v: each instance's pins on its own line), with the kit's asynchronous-clear flop (written for tests/flow.test). */
module guphi_ctrl (clk_ref,
    d,
    q);
 input clk_ref;
 input d;
 output q;

 wire _0_;
 wire _1_;

 INVx1_ASAP7_75t_R _2_ (.A(clk_ref),
    .Y(_0_));
 DFFASRHQNx1_ASAP7_75t_R _3_ (.CLK(_0_),
    .D(d),
    .RESETN(d),
    .SETN(d),
    .QN(_1_));
 INVx1_ASAP7_75t_R _4_ (.A(_1_),
    .Y(q));
endmodule
