# One pad ring edge on Metal3 at minimum width; the coupled pairs run at minimum spacing.
# Input transitions are the kit's second core grid point, board loads inside its 1 to 10 pF grid.

[[route]]
name = "core_victim"
kind = "core"
driver = "sg13g2_inv_4"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
input_transition = 0.0966

[[route]]
name = "core_aggressor"
kind = "core"
driver = "sg13g2_inv_8"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
input_transition = 0.0966

[[route]]
name = "out_victim"
kind = "out"
driver = "sg13g2_inv_4"
end = "sg13g2_IOPadOut4mA"
layer = "Metal3"
width = 0.2
length = 500.0
input_transition = 0.0966
board_load = 5.0

[[route]]
name = "out_aggressor"
kind = "out"
driver = "sg13g2_inv_8"
end = "sg13g2_IOPadOut4mA"
layer = "Metal3"
width = 0.2
length = 500.0
input_transition = 0.0966
board_load = 5.0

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
routes = ["core_victim", "core_aggressor"]
spacing = 0.21
length = 300.0

[[pair]]
routes = ["out_victim", "out_aggressor"]
spacing = 0.21
length = 500.0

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
