# The sample's in pair and three-route case, under the sample's name so that its pending rows apply.
# The files of sample_build/ are cut from a build of the whole sample by make_build.py.

[[route]]
name = "in_victim"
kind = "in"
driver = "sg13g2_IOPadIn"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
pad_ramp = 0.12

[[route]]
name = "in_aggressor"
kind = "in"
driver = "sg13g2_IOPadIn"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
pad_ramp = 0.12

# three core routes side by side: the middle one couples to both
[[route]]
name = "bus_left"
kind = "core"
driver = "sg13g2_inv_8"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 500.0
input_transition = 0.0966

[[route]]
name = "bus_middle"
kind = "core"
driver = "sg13g2_inv_4"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 500.0
input_transition = 0.0966

[[route]]
name = "bus_right"
kind = "core"
driver = "sg13g2_inv_8"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 500.0
input_transition = 0.0966

[[pair]]
routes = ["in_victim", "in_aggressor"]
spacing = 0.21
length = 300.0

[[pair]]
routes = ["bus_left", "bus_middle"]
spacing = 0.21
length = 500.0

[[pair]]
routes = ["bus_middle", "bus_right"]
spacing = 0.21
length = 500.0
