* Two kit flip-flops and an inverter, in the converter's form
.subckt tiny clk d rst_n q0 q1 vdd vss
x1 d vss vss vdd vdd nd sky130_fd_sc_hd__inv_1
x2 clk nd rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
x3 clk q0 rst_n vss vss vdd vdd
+ q1 sky130_fd_sc_hd__dfrtn_1
.ends tiny
