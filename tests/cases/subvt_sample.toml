# The core pair of the ring sample, alone, for the sub-threshold study corner: only core routes run there.
# Input transitions are the kit's second core grid point, as in the ring sample.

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

[[pair]]
routes = ["core_victim", "core_aggressor"]
spacing = 0.21
length = 300.0
