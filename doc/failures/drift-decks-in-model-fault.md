# Drift decks: the whole check ran 85 minutes

## What failed
The clean CI run of 15f09f0 (2026-12-21) took 85 minutes and 435 CPU minutes, against the plan's 60 minutes and about 340. The specification rows finished in 48 minutes. The faults phase then took 38 minutes, and the model fault alone took 2,249 s of it.

## Cause
The drift decks (the strobe path and the front ends at the trained codes with VDD and the temperature moved either way) ran inside the model bench, after its chain, at about 290 CPU s a corner. The model fault simulates the model bench at every corner again, so each of its five chains ran them too, although the fault is judged only on the trained timing margin. A second clean run that was started at minute 54 overlapped the last 18 minutes, so the phase's wall time is not a clean figure. The lane decks had also grown by about a third, from the preamble and rx_delay's enable drivers.

## Fix
The drift decks now run in a bench of their own, `drift` (`benches/linkmodel.py --drift`), which signoff runs only at ss, where the rows v1_strobe_path_trained and v1_drift_* are. `signoff sim signoff/brolane.toml drift --corner ss` gave the CI run's figures (637 CPU s with its chain), and the model bench at ss without the decks gave the same margins. This takes about 38 CPU minutes off a whole run and most of them off the faults phase. No whole run has timed it yet, and the lane and delay benches' growth remains (pending rows ci_cpu_minutes and delay_bench_cpu).
