# A made-up configuration for the datasheet generator's tests
include = "limits.toml"

[[spec]]
name = "trip_centring"
figure = "frontend.trip_offset_mv"
min = -5
max = 5
unit = "mV"
corners = ["ss", "ff"]
reason = "made up"
about = "DC trip point minus the middle of the PRBS7 eye (transistors)"

[[spec]]
name = "cold_runs"
figure = "frontend.run_errors"
max = 0
corners = ["ss"]
at = {temp = 0}
reason = "made up"
about = "wrong outputs through 64-bit runs, slow devices at 0 C (transistors)"
