* two-stage pump for the testbench-include generator
.subckt cedstore_pump rail p1 p2 store vss
xd1    s1    s1    rail  w1   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xa1    w1    s1    rail  w1   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xc1    s1    p2    sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xd2    s2    s2    s1    w2   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xa2    w2    s2    s1    w2   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
xc2a   m2    s2    sky130_fd_pr__cap_mim_m3_1 w=89 l=89
xc2b   m2    p1    sky130_fd_pr__cap_mim_m3_1 w=89 l=89
xl2a   m2    s2    s2    s2   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
xl2b   p1    m2    m2    m2   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
xd3    store store s2    w3   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
.ends cedstore_pump
