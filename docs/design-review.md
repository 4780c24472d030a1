# Design review table

One line for each finding of the plan's design review (R1-R10), and for each later case found by
reading the plan (C1 on), with the test or run that shows it and its state: met, open (with its
figure) or not yet built. All figures are from the schematic (nothing is drawn yet); each names
the run that made it. "CI" is `signoff run signoff/arnica.toml --seed 1` (.ci/run); "sim" is
`signoff sim signoff/arnica.toml BENCH --corner ...` with the same seed.

| Finding | What shows it | Figure | State |
|---|---|---|---|
REVIEW_ROWS

## Cases from the second reading of the plan

**C1. Decision time at 1 mV must be measured about the trimmed threshold.** At codes 0 and 63 the
trim moves the comparator's threshold by about 30 mV, so a bench that applies +-1 mV about 0 V
drives some 30 mV of overdrive, gets the same decision for both signs, and reports a decision time
about ln(30) latch time constants too short. The comp bench (tools/comp_bench.py) first tracks
the threshold at each code, corner and common mode by successive approximation on the
comparator's own decisions, then applies threshold - 5 mV, threshold + 1 mV and threshold - 1 mV
on three cycles; it fails unless these give 0, 1 and 0, and it takes the decision time from the
+1 mV and -1 mV cycles alone. Its measurement (tools/meas.py, decision_times) fails when the two
decisions do not differ (test test_decision_times_fails_when_decisions_do_not_differ).
