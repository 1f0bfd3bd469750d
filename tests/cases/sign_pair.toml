# The smallest pair run that the sign check judges: one core pair at minimum spacing on Metal3.

[[route]]
name = "victim"
kind = "core"
driver = "sg13g2_inv_4"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
input_transition = 0.0966

[[route]]
name = "aggressor"
kind = "core"
driver = "sg13g2_inv_8"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
input_transition = 0.0966

[[pair]]
routes = ["victim", "aggressor"]
spacing = 0.21
length = 300.0
