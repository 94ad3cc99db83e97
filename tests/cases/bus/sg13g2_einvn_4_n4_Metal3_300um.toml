# a bus whose loads at coupling factors 3 and 4 lie beyond sg13g2_einvn_4's tables, while 1 and 2 fit
kit = "sg13g2"
driver = "sg13g2_einvn_4"
segments = 4
segment_um = 300
layer = "Metal3"
eta = 1.5
