# Front-end bench: the run test never driven by the TX driver

## What failed
The front-end bench's run test drove the RX pad through channel_single from an ideal 50 ohm source with 15 ps edges, and its pattern sent 0 1 1 0 1 after the run of ones. No bench checked an isolated one two zeros after another one that follows a run, with the transistor predriver and driver at its calibrated codes in place of the source. A deck built outside the bench at ss, with the first stage shifted to +3 sigma (trip 457.8 mV) and the driver at pull-up code 53 or 54, lost the second isolated one after 64 ones: `buf_in` reached 488 mV and `buf_out` 14 to 104 mV. At pull-up code 55, the code that the calibration gives at ss, it was kept.

## Cause
The bench had no case of the driver, so nothing measured how far the isolated bits clear the shifted trip point with it. The bench now has that case (Fix). With one pad_esd at each pad, as tx_lane, rx_lane and the lane bench have them, no corner loses a bit, and at ss the isolated ones reach 505.5 mV at pull-up code 53, 50.2 mV above the shifted trip point.

The deck that lost the bit had a second pad_esd on the RX pad, 240 fF there in place of 120 fF. The bench's deck with a second pad_esd added at the RX pad gives the failing deck's figures at ss and +3 sigma:

| RX pad | pull-up, pull-down | isolated ones after the run (mV) | `buf_out` peak (mV) | failing deck |
|---|---|---|---|---|
| one pad_esd | 53, 51 | 505.5, 505.9 | 698, 699 | |
| two pad_esd | 53, 51 | 488.8, 489.4 | 100, 372 | 488 mV, 14 mV at 53; 104 mV at 54 |
| two pad_esd | 55, 53 | 490.7, 491.3 | 553, 638 | 490.4 mV, 499 mV |

With two pads no sampling phase of eight, an eighth of a UI apart, read every bit at pull-up code 53, against four of eight with one pad. The failing deck's note of a 1010 burst after 64 ones lost at ff with R and C at 1.15 (driver codes 30 and 35, +3 sigma) behaves the same way: with one pad that burst is read at five of eight phases and with two pads at two.

These are decks of the bench's own functions run outside signoff on 2026-12-22 (benches/frontend.py's run_case with the driver, the ss and ff_passives_high headers of the signoff sim runs below, the pattern of 64 ones, 64 zeros, 64 ones and 00010010011), the second pad added as one more pad_esd instance on the RX pad.

## Fix
The frontend_driver bench (benches/frontend_driver.py, on the frontend bench's decks and measures) runs the logic's calibration on the transistor replica and comparator at its corner, then the TX predriver and driver at the calibrated codes and at one and two codes weaker on both sides, each at +3 and -3 sigma, through pad_esd, channel_single and pad_esd. Its pattern alternates 64-bit runs, each followed by isolated bits two apart, 00010010011 after the ones and the complement after the zeros. The zero run comes after the complement and so starts lower than a run after idle, and the run of ones after it starts lower too: at ss, pull-up 53, the isolated ones there reach 506.1 mV against 507.5 mV after a run that follows idle and 505.5 mV after a second pair of plain runs, and the isolated zeros at -3 sigma fall to 326.1 mV against 324.1 mV after a second pair, so this pattern is within 0.6 mV of the harder one for the ones and 2 mV harder for the zeros, in 280 bits instead of 344. It prints the wrong bits and the isolated bits' smallest margin past the shifted trip point. Row of our own: frontend_driver_runs at every corner.

`signoff sim signoff/brolane.toml frontend --corner CORNER` at each corner on 2026-12-22 (copies of the project at commit 8ad9b46, where the run test was part of the frontend bench): no wrong bit at any corner, and the smallest margin is 50.2 mV at ss, pull-up 53, +3 sigma (61.5 to 107.5 mV in the other cases). The three crossings other than ss at 0 C lose no bit either, with margins of 54.8 mV or more. The front end was not changed, since with the design's pad the isolated bits clear the trip point at every corner.

## What is left
- At ss and 0 C the driver run test loses 20 of 1,668 bits, all at +3 sigma, from the weakness behind the listed miss of the run test there: ones after a zero reach `buf_out` late or, after the run of ones, not at all. The pending list gives it with the row frontend_runs_ss_cold; a row of its own there would add a point of about 6 CPU minutes to CI for a known miss.
- Inside the frontend bench the run test took the bench from about 50 to 361 to 385 CPU s a point, most of it in the six driver decks (about 40 CPU s each at the 1 ps step; a 2 ps step moved `buf_in` by 5 mV). That is over the plan's 3 CPU minutes for a block bench and is on the pending list. The clean CI run of 8ad9b46 took 75.2 minutes against 38.1 for the commit before: the frontend points held CI's slots so the flow started about 20 minutes later, and the front end's planted fault, which runs the frontend bench at every corner, took 1,002 s against 203. The run test is now the frontend_driver bench of its own, which the fault does not run, and its rows come after the flow's. The clean CI run of b98d412 then took 62.6 minutes, faults 354 s: still over the plan's 60, with the bench's 1,953 CPU s running beside the flow's detailed routing and the unchanged benches at 1.5 to 1.6 times their CPU of the run of 439843e. Checking only the hard pattern at each sign would take about 40 % off the bench; it was not tried, since the issue asks for both patterns at both offsets. Checking only the hard pattern at each sign would take about 40 % off the decks and still miss the plan.
