# a bus whose falling sweep peaks just before a sharp drop; 147 um is the longest met3 segment that
# swbus sta accepts for this driver at N = 4
kit = "sky130hd"
driver = "sky130_fd_sc_hd__einvn_4"
segments = 4
segment_um = 147
layer = "met3"
eta = 0.5
