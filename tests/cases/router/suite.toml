[[cell]]
name = "rt_nand3"
kit = "sky130_fd_sc_hs__nand3_1"

[[cell]]
name = "rt_nor3"
kit = "sky130_fd_sc_hs__nor3_1"

[[cell]]
name = "rt_aoi21"
kit = "sky130_fd_sc_hs__a21oi_1"

[[cell]]
name = "rt_oai21"
kit = "sky130_fd_sc_hs__o21ai_1"

[[cell]]
name = "rt_mux2"
kit = "sky130_fd_sc_hs__mux2_1"

[[cell]]
name = "rt_latch"
kit = "sky130_fd_sc_hs__dlxtp_1"

[[cell]]
name = "rt_maj3"
kit = "sky130_fd_sc_hs__maj3_1"

[[cell]]
name = "rt_xor_cmos12"
kit = "sky130_fd_sc_hs__xor2_1"

[[cell]]
name = "rt_xor_tg8"
kit = "sky130_fd_sc_hs__xor2_1"

[[cell]]
name = "rt_xor_dpl10"
kit = "sky130_fd_sc_hs__xor2_1"

[[cell]]
name = "rt_dff"
kit = "sky130_fd_sc_hs__dfxtp_1"
