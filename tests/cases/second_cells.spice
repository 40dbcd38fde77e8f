* ------------------------------------------------------------------------------
* second_cells.spice    port order of the synthetic flip-flop
* ------------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
R0 D Q 1k
.ends sky130_fd_sc_hd__dfxtp_1
