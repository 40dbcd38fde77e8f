* ------------------------------------------------------------------------------
* case_cells.spice    two small subcircuits for port order
* ------------------------------------------------------------------------------
.subckt case_inv A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends case_inv

.SUBCKT case_res IN OUT value=1k
R0 IN OUT {value}
.ENDS case_res
