# Limits of a made-up slice for the datasheet generator's tests

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
about = "bit errors (transistors)"

[[spec]]
name = "eye_high"
figure = "lane.buf_in_high_margin_mv"
min = 55
unit = "mV"
corners = ["ss"]
reason = "slow corner only"
about = "upper eye edge at BUF_IN above the trip point (transistors)"

[[spec]]
name = "margin"
figure = "model.margin_ui"
min = 0.2
unit = "UI"
about = "trained timing margin at an estimated 1e-15 (model)"

[[spec]]
name = "slack"
figure = "flow.setup_slack_slow_ps"
min = 0
unit = "ps"
corners = ["tt"]
reason = "the flow runs once"
about = "worst setup slack, slow corner, 5% derate"

[[spec]]
name = "wire2x_errors"
figure = "lane.errors"
max = 0
corners = ["ss"]
at = {wire_scale = 2.0}
stretch = true
about = "bit errors with wire loads doubled (transistors)"

[[spec]]
name = "wire2x_step"
figure = "delayline.step_max_ps"
max = 4
unit = "ps"
corners = ["ss"]
at = {wire_scale = 2.0}
stretch = true
about = "largest delay step with wire loads doubled (transistors)"
