# one [route] table where [[route]] was meant
[route]
name = "core_victim"
kind = "core"
driver = "sg13g2_inv_4"
end = "sg13g2_buf_1"
layer = "Metal3"
width = 0.2
length = 300.0
input_transition = 0.0966
