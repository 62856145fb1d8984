* a width given in um where the study expects one of its names
.subckt xs_plain A VGND VNB VPB VPWR X
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
.ends
