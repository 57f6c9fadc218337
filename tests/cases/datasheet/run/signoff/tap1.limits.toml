# The drawn block's row in the form of the specification's locked limits (test case of docs/datasheet.py).
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "tap1_loop"
figure = "tap1.loop_delay_ui"
max = 0.825
unit = "UI"
cell = "rx_tap1"
about = "tap-one feedback delay (extracted layout)"
