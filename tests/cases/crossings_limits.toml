kind = "models"
kit = "sky130"

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
max = 15
unit = "us"

[[spec]]
name = "unit_current"
figure = "unit.unit_ma"
min = 0.3
unit = "mA"

[[spec]]
name = "fine_current"
figure = "unit.fine_ma"
max = 0.01
unit = "mA"
corners = ["tt"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
