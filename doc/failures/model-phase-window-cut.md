# Link model: an eye open at the end of its phase window was cut without an error

## What failed

The known-answer tests of the margin evaluation (tests/test_model_known_answers.py) include a
link whose BUF_IN eye lags the pad by more than a quarter UI. Its late end came out at 88.1 ps
instead of 93.6 ps, with a slope of zero, and the evaluation went on with that narrower eye.

## Cause

The model searches the eye over phases from a quarter UI before the pad's half swing to 1.25 UI
after it. margin.opening() took an open run that reached either end of that window as ending
there, with no slope, so an eye later than the window was silently shortened.

## Fix

margin.opening() now raises a ModelError when the widest open run touches either end of the
window, since that end of the eye is not known. The stored link parameters of the five corners
and of ss with wire loads doubled keep 19.5 to 28.9 ps between the eye's late end and the
window's end, so no figure of the clean run of 9ef57e1 depends on the change. The test that found
it passes with the error.
