# Driver: the switching deck stopped on ideal supplies

At ff with res_scale and cap_scale at 1.15 (`make crossed` on 2026-12-20), the driver bench's switching deck (driver_tran) stopped at 0.85 ns with "Timestep too small ... trouble with node vdd#branch". That is the start of a rising data edge. The bench printed no figure at that crossing, so every driver row went unmeasured there.

The deck fed VDD and VDDQ straight from ideal sources. With every leg enabled, each data edge moves the charge of 14 leg gates and their NOR and inverter stages, and with an ideal source all of it lands on the source's branch current at once. At this corner Newton did not converge on that branch at the edge, and shrinking the timestep only made the current larger. The failure was fragile. A slightly different maximum step or gmin also let the deck through, so we did not take either as a fix.

We now feed both supplies through 0.5 ohm of grid onto 5 pF of local decoupling, scaled with res_scale and cap_scale, as a slice sees them on the die. The supplies droop by 1.7 mV (VDD) and 1.4 mV (VDDQ) at an edge in the failing case. The predriver edge there is 7.05 ps, against 7.01 ps for the same deck on ideal supplies with a different maximum step, so the network does not change the row. Only the switching deck uses it. The resistance and return-loss decks keep ideal supplies, because a series resistance in VDDQ would add to the measured pull-up.

After the change, `signoff sim CONFIG driver -j 1 --corner ff --at res_scale=1.15 --at cap_scale=1.15` (CONFIG as in the results of the driver document) met every driver row there, with a predriver edge of 7.05 ps (run finished on 2026-12-20 at 05:05 UTC).
