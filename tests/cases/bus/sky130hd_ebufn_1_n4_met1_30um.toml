# a bus case written as a user would write one for a bus of their own: swbus bus FILE, swbus sta FILE
kit = "sky130hd"
driver = "sky130_fd_sc_hd__ebufn_1"
segments = 4
segment_um = 30
layer = "met1"
eta = 0.8
