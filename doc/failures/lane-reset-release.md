# Lane: reset released before the TX pads settled

With the lane deck shortened to 208 UI, reset was released at 8 UI (500 ps). At ss (`BROLANE_LANE_CODES=55,53,34,16 signoff sim signoff/brolane.toml lane --corner ss --at rate_gbps=16 --at wire_scale=1.0`, 2026-12-20, 1257 CPU s) the data front end and both strobe front ends never switched, and the same happened at tt in `make lane` with the model chain's codes (pu 32, pd 33). BUF_OUT stayed at 0 V, ck stayed high and the bench stopped on a BUF_OUT eye with no crossings.

The serializers power up in an arbitrary state, and until the bench clocks have flushed zeros through them the data and strobe pads sat at VDDQ (0.282 V at 500 ps at ss, 0.299 V at tt). The pads fell between 0.6 and 0.9 ns, after the release, and the falling edge coupled BUF_IN down from VDDQ to 0.033 V at ss (0.018 V at tt). The PMOS holder pulled it back by only 18 mV a nanosecond, so every later pad edge moved BUF_IN between 0.10 and 0.39 V and never reached the trip point (about 0.41 V).

The architecture asks for the lines to be low before reset is released. The bench now holds reset until 20 UI (1.25 ns), after the serializers' 12 UI latency, and starts the strobe 32.6 UI later, so the run is 216 UI. The bench also checks that gap when it builds the deck. A closed eye is now reported as a width of 0 with the figures that need an open eye left out, so their rows fail as missing while the rest of the run is still printed.

The holder's slow recovery from far below VDDQ is a property of the front end that the frontend bench does not show, since its reset case starts from a latched-high state.
