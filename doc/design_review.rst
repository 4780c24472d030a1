Design review
=============

Each finding of the reviews of arnica-sar stands here with its failing case, its severity, the fix
or the reason for none, the test or run that covers it, and its state. R1-R10 come from the review
of the plan, C1 from a later reading of the plan, D1-D5 from the review of the first cut on
transistors, E1-E5 from the review of the drawn-trim change, F1 and F2 from runs at the
crossings of supply and temperature and from a cold start. "CI" is ``make signoff`` (``signoff run`` on signoff/arnica.toml and
signoff/comp_core.toml with the seed of ``signoff/seed``), as ``.ci/run`` makes it, with
comp_core simulated from its extracted layout; its figures, and those of the schematic from the
run before the layout, are in the README. Severity is high where a row of the specification fails,
medium where a budget line fails or a row could fail at another corner or sample, low where only
margin is lost.

.. list-table::
   :header-rows: 1
   :widths: 8 30 6 28 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Fixed leg at the DAC's arithmetic mid-scale: skew -230/+299 ps at tt, the short side
       misses 24 mV.
     - high
     - Path A's fixed code at the harmonic centre of path B's end currents (27, the neutral code).
     - trim bench, trim_range_neg and trim_range_pos at every corner (CI); zero_code printed
     - met: zero code 27 at every corner on the schematic and 27-31 on the extracted core, whose
       weakest reach is 26.9 mV (positive, tt) at the locked corners and 25.5 mV at the crossings
   * - R2
     - The trim gain moves 1.8x between ss_hot and ff_cold, so the step misses 1.5 mV.
     - high
     - Starving current from a weak-inversion ratio over rppd, NMOS-gate starved node, MIM on X
       and Y, cascoded drain nodes under the trip (design notes 20-25).
     - trim bench, trim_step at every corner (CI); s and t0 per corner printed
     - met: largest step 1.07-1.20 mV on the extracted core at every corner, 1.45 mV at the
       crossings (design notes 47-50, 53)
   * - R3
     - A tail chain timed just before the release comes after both releases at ss_hot.
     - high
     - Tail from CLK through two inverters.
     - comp bench, tail_lead_ns at codes 0 and 63, every corner (CI)
     - met (tail leads by several ns, README)
   * - R4
     - Clocked NMOS above the legs: its 0 V node shares charge with the starved node.
     - high
     - Foot at ground; the steered legs keep every drain node near VBS or VDD, none at 0 V.
     - trim bench, monotonic offset table at every corner (CI)
     - met: monotonic at every corner, on the schematic and on the extracted core
   * - R5
     - 4 fF at 1 uA gives 2 mV rms of release jitter.
     - medium
     - Q_s above 0.12 pC a path; the path's own bias devices are quiet (see D1). The model takes
       the jitter as part of its comparator noise, the root-sum-square of noise.jitter_mv and
       noise.comp_mv (both .noise estimates, printed by the model bench).
     - noise bench, noise.jitter_mv at every corner (CI, estimate); model bench, model.sndr_db
       with the noise printed beside it (CI)
     - met: release jitter 0.21-0.28 mV on the extracted core (estimate); the model's SNDR
       with it is met at every corner (README)
   * - R6
     - The SNDR budget added up to 56.9 dB.
     - medium
     - Noise lines re-budgeted; the model sums them with the sample's DAC weights, its tracking
       law and kT/C.
     - model bench, model.sndr_db at 4 corners x 2 samples (CI)
     - met: 58.0-59.5 dB, worst at ss_hot (README)
   * - R7
     - A plain gate at 1.08 V has no overdrive at mid-rail; long-L gates add 8-16 % gain error.
     - high
     - Bootstrapped NMOS with a small PMOS; one timing chain a pair (sample_pair).
     - function and function_typ at every corner (CI); samp bench
     - function met at every corner on the schematic; on the extracted core function_typ is
       open (README); the switch's cascode exceeds VDD at turn-off (signoff/pending)
   * - R8
     - Leakage at 125 C builds a differential on the floating plates during calibration.
     - medium
     - Plates shorted through every calibration decision. The model's tracking input holds the
       hold drift of the sample's plates, read twice over a conversion's hold at +-0.9 V in the
       front-end run (droop_v_per_s and droop_per_s), and applies it to every decision.
     - logic bench (the short through the calibration); cal_offset at ss_hot (CI); model bench,
       droop_v_per_s printed at every corner (CI)
     - met: plates shorted; droop in the model, -75 to +21 V/s at ss_hot (about 0.01 LSB over a
       conversion)
   * - R9
     - The fixed seed is tied to the netlist's order.
     - medium
     - comp_core first in every deck; ``make seed-scan`` after every change of devices.
     - cal_seed (CI); docs/seed-scan.md
     - met: the scan ran again on the drawing with RX and chose seed 2 (sample 20001 before
       calibration: -20.5 mV at tt, CI)
   * - R10
     - At ss_cold and 0.70 V the tail source sags and the trim gain with it.
     - medium
     - Input pair VGS within 0.5 V at ss_cold; comparator CM 0.70 and 0.80 V in the comp bench.
     - comp bench, decision_time at both CMs, every corner (CI)
     - met on the schematic (4.81-5.97 ns); open on the extracted core at ss_cold (6.24-8.26 ns,
       signoff/pending)
   * - C1
     - A 1 mV step about 0 V meets a threshold that the trim moved by 30 mV.
     - high
     - The comp bench tracks the threshold at each code, corner and CM, then steps about it.
     - tests/test_meas.py (decisions that do not differ fail); comp bench (CI)
     - fixed
   * - D1
     - Release jitter 0.48 mV at tt and 0.70 mV at ss_hot from each path's diode and mirror.
     - medium
     - Each path's bias is heavily decoupled (5 pF on VBS, 20 pF on VC) and its mirror is long;
       Q_s above 0.12 pC.
     - noise bench: noise.jitter_mv, noise.comp_mv at every corner (CI, estimates)
     - jitter met at every corner (0.21-0.28 mV, estimate); the total is open at ss_hot, 0.559
       mV, where the preamplifier's share alone is 0.488 mV (signoff/pending)
   * - D2
     - Every-corner converter rows ran at tt alone.
     - high
     - The lock lists their corners; the converter decks run in about 3 minutes (a step that
       follows the clock, one timing chain a sampling pair).
     - cal_offset, cal_cycles, function at 4 corners x 2 samples (CI)
     - met: converter rows at 4 corners x 2 samples on the extracted core (CI)
   * - D3
     - The first calibration after power-up samples an unsettled VCM (tau 1.5 us).
     - medium
     - vcm_gen is a compensated divider (decoupling split between VREF and VSS): VCM follows
       VREF/2 during the ramp.
     - powerup bench: vcm_settle_us at every corner (CI)
     - met: 0 us at all four corners (rows vcm_settle and cal_common_mode, CI)
   * - D4
     - Trim units in weak inversion: 7.8 % unit spread, largest step up to 2.2 mV over 40 seeds.
     - high
     - Units of 0.15/5 um in moderate to strong inversion (gm/I 8-11 /V).
     - trim bench at every corner (CI); row trim_step_samples, the step of each mismatch
       sample at tt (CI); make offset-stats (200 samples, docs/offset-stats.md)
     - the nominal step on the extracted core is 1.07-1.20 mV; the per-sample row has no make
       target yet on the redrawn core (signoff/pending)
   * - D5
     - The calibration's residual is one-sided, up to a whole step.
     - medium
     - Path A adds one unit while the calibration decides; a half unit, a 0.15/10 um unit and a
       unit split by two cascodes did not shift it (design notes 26 and 29), so the residual lies
       between about -0.2 and +0.8 of a step, not within half a step.
     - trim bench: cal_shift_steps (CI); logic bench: the shift moves the code as the rules give
       (CI)
     - open: the unit H shifts by 0.97-1.11 step on the extracted core, a whole step, not half
       (signoff/pending)
   * - E1
     - A leg node falls by about 0.2 V each cycle before its current reaches D, so every fF beyond
       its share takes charge out of the leg, settled or not. The first drawing carried about 18 fF
       beyond proportion on every leg node, and setting leg 0 delayed the release.
     - high
     - The trim DAC drawn from one unit cell, each cell with its own segment of the node's strap;
       the base leg's cells carry a reset held off so that their node is a leg unit's (design notes
       47). The cascode gate nets were found to need the same, and each cell got its own gate
       switch (design notes 48).
     - ``make layout``: capacitance a unit and excess over 2^k cell shares of every leg, base and H
       node and every cascode gate net (tools/trim_budget.py, tests/test_trim_budget.py); trim
       bench, trim_step and trim_range at every corner (CI)
     - met: 0.45-0.51 fF of wiring a unit on the nodes, at most 0.06 fF beyond 2^k shares; gate
       nets 2.62-2.76 fF a unit, at most 0.14 fF beyond; trim monotonic at every corner (README)
   * - E2
     - A ceiling on each node's wiring lets the legs, the base and the paths differ: 1.5 fF a unit
       on the legs against 0.5 on the base loses 16 % of the gain, and base nodes 16 fF apart put
       5.5 mV of static skew between the paths.
     - high
     - Paths A and B mirror images cell for cell; capacitance a unit equal within 0.25 fF on every
       leg, base, fixed and H node, A against B within 7 fF on those nodes and 2 fF on D.
     - ``make layout`` (budget lines printed and judged); trim_range_neg and trim_range_pos at every
       corner (CI); offset at the neutral code with nominal devices, printed by the trim bench
     - met: spread 0.06 fF a path, A against B 0.000 fF on every leg and base node and 0.48 fF on
       D; offset at the neutral code -0.3 to -4.0 mV (-11.7 to -20.2 mV on the first drawing)
   * - E3
     - A node share delays every release alike, and the legs' noise integrates over the longer
       release.
     - medium
     - t0 at code 0 printed by the trim bench on the extracted core beside the schematic's (README);
       decision time held to the 8 ns row.
     - comp bench, decision_time; noise bench, noise_jitter (CI)
     - open at ss_cold: decision time 8.26 ns (signoff/pending); t0 on the extracted core 0.6-1.5 ns
       later than on the schematic (README)
   * - E4
     - H, drawn like a small leg with a few fF of its own, delivers almost nothing, so the residual
       stays one-sided.
     - medium
     - H is a cell of the same kind as every unit, inside the capacitance-a-unit match.
     - trim bench, cal_shift_steps (CI); adc bench, os_cal_lsb and cal_cycles (CI)
     - H delivers its share: 0.97-1.11 step on the extracted core (1.5-2.7 on the first drawing);
       a whole unit centres nothing, so D5 stays open (signoff/pending, cal_centring)
   * - E5
     - The largest step at ss_cold had 1.4 % of margin on the starved node's charge, which 2.5 fF
       of extra wiring on about 180 fF uses up.
     - medium
     - The explicit capacitor XCS gives up what the drawn D lines add: 2.95/2.95 um against
       3.5/3.5 um, for 149.0 and 149.5 fF against the 150.3 fF that the trim was sized for
       (design notes 50).
     - ``make layout`` (starved node's total printed); trim_step at ss_cold (CI)
     - met: largest step 1.20 mV at ss_cold on the extracted core
   * - F1
     - Trim reach 22.0 and 21.5 mV at 1.32 V, -40 C, tt and ss.
     - high
     - RX from VDD to GS, RG 9 um, X/Y MIM 2.6 um (design notes 53).
     - rows at 1.32 V, -40 C (CI); crossings
     - met at every crossing
   * - F2
     - A calibration soon after a cold start meets an unsettled trim bias.
     - medium
     - Datasheet: RST_N 7 us after VDD and IBIAS; calibration holds at its own temperature.
     - ``make wake``
     - documented
