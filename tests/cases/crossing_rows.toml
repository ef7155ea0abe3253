[[spec]]
name = "swing_eco"
figure = "read.swing_eco_mv"
max = 300

[[spec]]
name = "read_snm"
figure = "snm.rsnm_mv"
min = 130
corners = ["ff_hot"]

[[spec]]
name = "hold_leak"
figure = "leak.i_bit_pa"
max = 850
stretch = true
