/* gate-level case for gen_ctrl_spice.py */
module cedstore_ctrl (clk,
    full,
    rail_hi,
    run,
    test_en);
 input clk;
 input full;
 input rail_hi;
 output run;
 input test_en;

 wire held;
 wire net1;
 wire _01_;

 sky130_fd_sc_hd__nor2_1 _07_ (.A(full),
    .B(_01_),
    .Y(run));
 sky130_fd_sc_hd__dfbbp_1 \held$_DFFSR_PPP_  (.D(net1),
    .Q(held),
    .RESET_B(full),
    .SET_B(rail_hi),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \held$_DFFSR_PPP__1  (.LO(net1));
 sky130_fd_sc_hd__nor2_1 _08_ (.A(held),
    .B(test_en),
    .Y(_01_));
endmodule
