# Corner crossings

The locked corners pair slow transistors with slow passives and fast with fast. Three further
corners cross the ranges: fast transistors hot at low supply, and each locked hot or cold corner
with its passives flipped. Slow and cold is the locked corner ss_cold. The crossings are in
tools/crossings.toml, which CI does not run, and every block's shortest bench runs once at each.

| Corner | Process | Passives (res, cap, hbt) | VDD | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 1.08 V | 125 C |
| ss_hot_bcs | ss | bcs | 1.08 V | 125 C |
| ff_cold_wcs | ff | wcs | 1.32 V | -40 C |

## Results

All figures are from the schematic with nominal devices, from `make crossings`, which runs
`signoff sim tools/crossings.toml offset comp samp powerup --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/crossings -j 2`
on commit fb64861. A limit from the specification's locked rows is marked "row", one from the
architecture's budgets "budget". Values are given in corner order ff_hot_low / ss_hot_bcs / ff_cold_wcs.

| Block | Bench | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|
| comp_core | offset | offset at the neutral code (offset_mv) | +0.04 / -0.03 / -0.03 mV | none | no limit |
| comp_core | comp | decision time, worst case (tdec_ns) | 5.96 / 7.62 / 5.60 ns | <= 8 ns (row decision_time) | met |
| comp_core | comp | decision time, worst case (tdec_ns) | 5.96 / 7.62 / 5.60 ns | <= 7 ns at the worst corner (budget) | **missed at ss_hot_bcs** |
| comp_core | comp | decision time, worst case (tdec_ns) | 5.96 / 7.62 / 5.60 ns | <= 4 ns (row decision_time_stretch) | missed at all three (stretch) |
| comp_core | comp | tail lead before the earliest release (tail_lead_ns) | 4.66 / 6.07 / 3.99 ns | >= 0.5 ns (budget) | met |
| comp_core | comp | smallest tracked threshold at codes 0 and 63 | 37.6 / 31.7 / 24.6 mV | none here | no limit |
| sampling network | samp | tracking distortion (track_dbc) | -88.3 / -114.2 / -112.8 dBc | <= -66 dBc (budget) | met |
| sampling network | samp | switches' gain error (gain_err_pct) | 1.73 / 0.34 / 0.22 % | <= 1.2 % of C_T (budget) | **missed at ff_hot_low** |
| sampling network | samp | hold droop over 16 cycles (droop_lsb) | 25.6 / 0.92 / 0.008 LSB | none (a model input) | no limit |
| sampling network | samp | comparator common mode, calibration and conversion (cal_cm_v, conv_cm_v) | 0.741, 0.743 / 0.738, 0.743 / 0.738, 0.742 V | 0.70-0.80 V (budget) | met |
| sampling network | samp | largest pair voltage inside the VIN switch (pair_max_v) | 1.128 / 1.137 / 1.375 V | within VDD (budget) | **missed at all three** (by 48, 57 and 55 mV) |
| sampling network | samp | drain-source of the cascode MN4 (mn4_vds_max_v) | 1.60 / 1.65 / 1.79 V | within VDD (budget) | **missed at all three** |
| vcm_gen | powerup | VCM settling to 50 mV after the VREF ramp (vcm_settle_us) | 0 / 0 / 0 us | 4.2 us first cut (budget) | met |
| vcm_gen | powerup | comparator common mode after the lift (cal_cm_v) | 0.752 / 0.744 / 0.741 V | 0.70-0.80 V (budget) | met |

The smallest tracked threshold is taken over codes 0 and 63 at comparator common modes of 0.70
and 0.80 V. It shows the trim reach at those codes, but the trim rows themselves come from the
trim bench at 0.75 V, which was not run here. At ff_cold_wcs it is 24.6 mV, within 1 mV of the
24 mV row.

At ff_hot_low the held top plates leak some 30 times faster than at ss_hot_bcs. The gain error is
derived from plate steps taken over 15 ns windows, so that leakage enters it as well, even though
the bench subtracts the drift before each edge.

MN4's drain-source voltage above VDD is an open item already, since it is seen at tt too. The
crossings raise it to 1.79 V at ff_cold_wcs, above 1.65 V, the kit's largest gate-source voltage.

No block failed to run, and every measure was found.

## Trim

The locked corners pair 1.32 V and -40 C with fast transistors alone, where the trim gain is
highest. The trim bench therefore runs once at every crossing of 1.08 and 1.32 V with -40 and
125 C for tt, ss (wcs) and ff (bcs), and the comp bench beside it: `signoff sim
signoff/arnica.toml trim --corner tt,ss_cold,ff_cold --at vdd=1.08,1.32 --at temp=-40,125` (and the
same with `comp`), on the extracted comp_core with RX (commit 19ccbb4), nominal devices. The tt row
at 1.20 V and 27 C is the locked corner's. The trim rows of the specification (reach at least
24 mV on each side, largest step at most 1.5 mV) are met at every crossing, and the trim is
monotonic at each. The decision time row (at most 8 ns) is missed at ss_cold alone.
signoff/arnica.toml keeps the crossings at 1.32 V and -40 C with typical and slow transistors as
rows of the project (trim_range_neg_cold_high, trim_range_pos_cold_high, trim_step_cold_high).

| Transistors, passives | VDD (V) | Temperature (C) | Reach - / + (mV) | Largest step (mV) | t0 (ns) | s (mV/ps) | Offset at code 27 (mV) | Decision time (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, typical | 1.08 | -40 | 33.5 / 29.9 | 1.20 | 5.61 | 0.102 | -3.3 | 6.96 |
| tt, typical | 1.20 | 27 | 27.8 / 26.9 | 1.07 | 4.83 | 0.101 | -1.4 | 6.25 |
| tt, typical | 1.32 | -40 | 26.7 / 26.9 | 1.07 | 5.48 | 0.073 | -0.5 | 6.81 |
| tt, typical | 1.08 | 125 | 33.7 / 29.7 | 1.20 | 4.77 | 0.152 | -3.3 | 6.35 |
| tt, typical | 1.32 | 125 | 29.8 / 30.0 | 1.20 | 4.55 | 0.127 | -0.9 | 6.05 |
| ss, wcs (ss_cold) | 1.08 | -40 | 33.0 / 28.1 | 1.20 | 6.79 | 0.084 | -3.9 | 8.26 |
| ss, wcs | 1.32 | -40 | 26.2 / 25.5 | 0.95 | 6.05 | 0.065 | -1.0 | 7.52 |
| ss, wcs (ss_hot) | 1.08 | 125 | 32.9 / 27.4 | 1.20 | 5.41 | 0.131 | -4.0 | 7.19 |
| ss, wcs | 1.32 | 125 | 28.8 / 27.8 | 1.07 | 4.89 | 0.114 | -1.4 | 6.56 |
| ff, bcs | 1.08 | -40 | 34.4 / 32.3 | 1.33 | 4.88 | 0.119 | -2.5 | 6.06 |
| ff, bcs (ff_cold) | 1.32 | -40 | 29.3 / 30.1 | 1.20 | 5.06 | 0.088 | -0.3 | 6.24 |
| ff, bcs | 1.08 | 125 | 38.2 / 35.3 | 1.45 | 4.38 | 0.183 | -3.2 | 5.73 |
| ff, bcs | 1.32 | 125 | 37.0 / 37.5 | 1.45 | 4.32 | 0.162 | -1.2 | 5.61 |

t0 is path B's release at code 0 (CLK rise to half VDD) and s the offset per ps of release skew.
