* tiny mapped to sky130_fd_sc_hd, 3 cells
.subckt tiny a b y0 y1 vddd vss
xg1 a b vss vss vddd vddd n2 sky130_fd_sc_hd__nand2_1
xg2 n2 vss vss vddd vddd y0 sky130_fd_sc_hd__inv_1
xg3_out n2 vss vss vddd vddd y1 sky130_fd_sc_hd__buf_2
.ends tiny
