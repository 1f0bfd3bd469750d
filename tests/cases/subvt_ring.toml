# The core routes of the ring sample for the sub-threshold study corner, outside CI: the core pair and the
# three-route case. Input transitions are the kit's second core grid point, as in the ring sample.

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
routes = ["bus_left", "bus_middle"]
spacing = 0.21
length = 500.0

[[pair]]
routes = ["bus_middle", "bus_right"]
spacing = 0.21
length = 500.0
