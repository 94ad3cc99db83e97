# the met3 bus of sky130hd_einvn_4_n4_met3_147um.toml at 160 um, whose quiet far-end slew on the
# falling edge passes the header's default_max_transition, so swbus sta refuses it
kit = "sky130hd"
driver = "sky130_fd_sc_hd__einvn_4"
segments = 4
segment_um = 160
layer = "met3"
eta = 0.5
