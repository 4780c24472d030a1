# Design review table

One line for each finding of the plan's design review (R1-R10), and for each later case found by
reading the plan (C1 on), with the test or run that shows it and its state: met, open (with its
figure) or not yet built. All figures are from the schematic (nothing is drawn yet); each names
the run that made it. "CI" is `signoff run signoff/arnica.toml --seed 1` (.ci/run); "sim" is
`signoff sim signoff/arnica.toml BENCH --corner ...` with the same seed.

| Finding | What shows it | Figure | State |
|---|---|---|---|
| R1 Lopsided trim law: fixed leg at the harmonic centre of path B's end currents | trim bench, all 64 codes, at every corner (CI): trim_range_neg, trim_range_pos; zero_code printed | reach -25.7/+27.0 mV at ff_cold (weakest) to -46.7/+49.1 mV at ss_hot; -32.3/+33.9 at tt; zero code 27 at every corner, offset there within 0.035 mV | met |
| R2 Trim gain moves about 1.9x across corners | trim bench at every corner (CI): trim_step; s and t0 per corner in docs/design-notes.md | s x t0 from 370 mV (ff_cold) to 676 mV (ss_hot), a spread of 1.83 against the plan's 1.45; largest step 1.83 mV at ss_hot and 1.65 mV at ss_cold (row: 1.5) | open (signoff/pending; the temperature law of the starving current is not built) |
| R3 Tail must lead the earliest release | comp bench, codes 0 and 63, every corner (CI): tail_lead_ns | 2.16 ns (ff_cold) to 2.80 ns (ss_cold) ahead of the earliest release; 2.34 ns at tt | met |
| R4 Charge sharing in the starved inverter | trim bench: monotonic offset-versus-code table (trim_table.csv in each run folder), every corner (CI) | monotonic at all four corners; clocked NMOS at ground, legs switched at their gates (cells/prech_drv.spice, cells/trim_idac.spice) | met |
| R5 Release jitter as comparator noise | noise bench (noise.jitter_mv) feeding the model | starved node 116 fF of MIM plus devices at about 60 uA (cells/prech_drv.spice); no noise figure yet | not yet built (comes with the model) |
| R6 SNDR budget | model.sndr_db at every corner with its noise lines | none yet | not yet built (comes with the model) |
| R7 Sampling gates: dead zone at ss_cold, channel charge of long L | adc bench: code error at 0 V and +-0.9 V (function_typ, function; CI runs the converter at tt); samp bench (samp.track_dbc, pedestal_lsb, gain_err_pct), run by hand | converter at tt, two samples: code errors 5.7 and 6.7 LSB at +-0.9 V (row 8; at 0 V 0.5 LSB); samp bench (`signoff sim signoff/arnica.toml samp --corner tt`, then ss_cold and ss_hot): tracking harmonics -115 dBc (tt), -119 dBc (ss_cold), -114 dBc (ss_hot) differential; switches' gain error 0.26-0.29 % of C_T; bootstrapped VGS 1.01 V at ss_cold and 1.12 V at tt, IN = 1.0 V | at tt: met; at the other corners the converter is not run (CI runs its mismatch rows at tt alone), the samp bench shows no dead zone at ss_cold; the cascode MN4's drain-source peaks at 1.72 V at turn-off (signoff/pending, sample_sw_mn4_vds) |
| R8 Leakage at 125 C during the calibration hold | Icarus bench of rtl/arnica_ctrl.sv (make test): SHRT = 1 at every calibration decision; samp bench droop_lsb at ss_hot, run by hand; cal_offset at ss_hot | samp bench at ss_hot (by hand): hold droop 0.78 LSB over a 16-cycle hold (0.03 LSB at tt); plates differ by 0.011 mV after the calibration lift, shorted | plates shorted through every decision: met; the droop waits for the model, which is not built; cal_offset at ss_hot: not run (CI runs the converter's mismatch rows at tt alone) |
| R9 Fixed seed tied to the netlist's order | comp_core first in cells/arnica_sar.spice, xsar first in every converter deck (benches/adc_fixture.inc), comp_core first in benches/comp_fixture.inc; `make seed-scan` (docs/seed-scan.md); cal_seed (CI) | seed 1: comparator offsets +2.30 and +20.67 mV at the neutral code (offset bench, tt); cal_seed mean 0.5 (the 20.7 mV sample) | met |
| R10 Headroom of the tail at ss_cold | comp bench: tdec_ns worst over codes 0 and 63, both signs, comparator CM 0.70 and 0.80 V, every corner (CI); thresholds at both CMs printed | decision time 3.22 ns (ff_cold) to 4.13 ns (ss_cold), row 8 ns; stretch 4 ns missed at ss_cold only; at tt the threshold moves 1.7 mV (code 0) and 2.5 mV (code 63) from CM 0.70 to 0.80 V | met; the datasheet's offset-versus-CM figure is not drawn yet |
| C1 Decision time about the trimmed threshold, not about 0 V | comp bench (tools/comp_bench.py): threshold tracked per code, corner and CM, then threshold - 5, + 1 and - 1 mV; fails unless the decisions differ; test_decision_times_fails_when_decisions_do_not_differ | decisions differ at every case at every corner (CI) | fixed |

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
