[[cell]]
name = "rt_nand3"
kit = "sky130_fd_sc_hs__nand3_1"

[[cell]]
name = "rt_nor3"
kit = 3
