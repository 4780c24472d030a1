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
