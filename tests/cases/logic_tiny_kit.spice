* Pin order of three kit cells, as the kit's SPICE declares them

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND
+ VNB VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
