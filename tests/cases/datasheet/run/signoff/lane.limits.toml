# A few rows in the form of the specification's locked limits (test case of docs/datasheet.py).
kind = "models"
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
name = "prbs"
figure = "lane.errors"
max = 0
about = "PRBS7 bit errors through pads and channel (transistors)"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
corners = ["slow"]
reason = "held at slow"
about = "eye height at the worse summer output, DFE on (transistors)"

[[spec]]
name = "return_loss"
figure = "termination.return_loss_db"
min = 14
unit = "dB"
about = "worst differential return loss from DC to 750 MHz (transistors)"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 48
unit = "pJ/bit"
corners = ["tt"]
reason = "held at tt"
about = "energy per bit (transistors)"

[[spec]]
name = "training"
figure = "model.train_ui"
max = 150000
unit = "UI"
about = "UI from reset until settled and locked (model)"

[[spec]]
name = "ber_sj04"
figure = "model.ber_sj04_log10"
max = -12
unit = "log10"
stretch = true
about = "estimated error rate with 0.4 UIpp SJ (model)"

[[spec]]
name = "prbs_18db"
figure = "lane18.errors"
max = 0
stretch = true
about = "PRBS7 bit errors over an 18 dB trace (transistors)"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one run"
about = "worst setup slack (layout of the logic)"
