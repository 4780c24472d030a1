# Design notes

Each design failure met while building arnica-sar: what failed, its cause, its fix. Figures name
the run that showed them and are at tt unless a corner is named. Notes 1-30 come from schematic
runs, before comp_core was drawn; from note 31 on, comp_core is simulated from its extraction
unless a note says schematic. The trim's s and t0 at every corner and crossing of the core as
drawn now are in Corner crossings, Trim.

## Comparator core (comp_core)

1. **The bias of the starving legs sagged by 26 mV at every clock edge.** Seen in a plain transient
   of comp_core (VBS 0.316 V at rest, 0.233 V 1 ns after CLK rise; release 7 ns instead of about
   2.5). Cause: while CLK is low the legs' common source K floats up to about 0.4 V (the legs leak
   from the precharged node), and at CLK rise K falls to 0 V and pulls VBS down through the legs'
   gate-source capacitance; the 5 uA diode restores it only slowly. Fix: a 2 pF MOS decoupling
   capacitor on each path's VBS (trim_idac), and one diode a path so that the two paths do not
   disturb each other.
2. **The latch sat at its midpoint for a whole cycle with 80 mV at the input.** Seen in a
   six-cycle transient (OUTP = OUTN = 0.60 V with X = Y = 0 V). Cause: a 1 um latch-tail PMOS
   starved the cross-coupled pair, whose loop gain then stayed below 1 once X and Y had both
   fallen. Fix: latch tail 4 um, latch PMOS 2 um, latch NMOS 1 um.
3. **The threshold from a single decision after the operating point was 15 mV off the threshold
   in clocked operation.** Seen by comparing a bisection of single decisions (code 0, +39 mV) with
   six clocked cycles at a fixed input (+54 mV). Cause: the first cycle after the operating point
   starts from a state that clocked operation never returns to (common source, K nodes, bias
   nodes). Fix, in the benches: the comparator runs clocked without pause and a bench instrument
   tracks its threshold by successive approximation on its own decisions (tools/comp_bench.py).
4. **Decisions depended on the simulator's time step.** Seen in tracking runs of codes 24, 27
   and 30: the threshold moved by up to 7 mV between a 0.5 ns and a 20 ps largest step, and by
   0.6 mV between 0.1 ns and 20 ps; at 50 ps it stayed within 0.03 mV of 20 ps. Cause: the trim
   turns picoseconds of release skew into millivolts, so the release and the latch's race need a
   fine step. Fix: 50 ps largest step in the comparator benches (TMAX_NS in tools/comp_bench.py).
5. **The trim gain was 3.5 times the plan's.** Seen in the first trim run: offsets +55 to -50 mV
   over the 64 codes, s = 0.36 mV/ps. Cause: with 30 uA of tail current and only the devices'
   capacitance on X and Y, the integration took about 0.4 ns. Fix: tail current 20 uA and a 7 fF
   MIM capacitor on each of X and Y (comp_dt), which brought s to about 0.16 mV/ps.
6. **The 32-unit leg gave about 4 units too little current** (a 4 mV step back between codes 31
   and 32, nominal). Seen in a clocked run at code 31, then code 32. Cause: each binary leg's gate
   was fed through a minimum switch; the fall of K at CLK rise pulled the gate down through its own
   gate-source capacitance, and the large legs recovered more slowly. Fix: the pass device scales
   with the leg (0.15 um a unit), so all gates have the same RC and the legs stay in ratio.
7. **After a code change the threshold needed about three cycles to settle.** Seen in the trim
   run: codes 24, 40 and 56 read the offset of the code before; a clocked run at code 24 settled
   1.1 mV away from it within four cycles. Cause: switching leg gates draws charge from VBS, and a
   0.2 mV dip of VBS already moves the offset by about 2 mV (s x t0 is about 460 mV). Fix, in the
   trim bench: three cycles to settle after each code change before tracking. The calibration's
   majority of eight decisions a bit absorbs the first, unsettled ones.
8. **The reach missed +24 mV** (-24.9/+23.3 mV, after fix 5). Fix: the starved node's MIM from
   80 to 116 fF, which made t0 2.9 ns and the reach -32.3/+33.8 mV at tt.

## Logic in ngspice (d_cosim through Verilator)

9. **Outputs from bit 31 up came out wrong in d_cosim.** Seen in the first co-simulation smoke run
   (tests/cases/ctrl_smoke.sp): the trim and DOUT bits, which sit above bit 31 of the 63-bit output
   vector, read other bits. Cause: ngspice's Verilator shim builds its bit masks as (1 << i), an
   int, which is undefined from bit 31 up. Fix: tools/build_cosim.sh compiles a copy of the shim
   with 64-bit masks (1ULL << i), checks that exactly the six masks were changed and that the
   patched copy is what got compiled.
10. **vlnggen named the library after the wrong file and ignored the .sv wrapper.** Cause: it
   names its output after the first argument ending in .v. Fix: the wrapper goes in through a .v
   link named arnica_cosim.v, and the build checks the .so, the one input vector and the one
   output vector that it must hold.
11. **vlnggen exits 0 after most errors.** A failed build then surfaced only as a missing model at
   run time. Fix: the build checks every product (library, port headers, shim dependency, the
   exported Cosim_setup) and fails with the reason.

## Whole converter (benches/adc.sp)

12. **The DC operating point did not converge** (gmin and source stepping both failed). Cause, not
   proven by a run: the top plates and the bootstrap capacitors have no DC path while their
   switches are off. Fix: none needed in the circuit; ngspice falls back to the transient
   operating point, which converged, and a run where that fails too is void (signoff fails it).
13. **One converter run took about 23 minutes** (150 ns slices timed at reltol 1e-4: 0.23 s a
   simulated ns), against about 8 minutes that the CI budget gives an adc run. Cause: almost all
   the time is the loading of the PSP transistor models (27 of 30 s in a 150 ns slice), so it goes
   with the number of transistors and of Newton iterations. Fix: reltol 1e-3 in the converter deck
   (as in the comparator benches; 30 % fewer iterations), and the digital pins DOUT, DVALID, READY
   and TRIM_OUT leave the logic through their bridges without kit cells, which load no analog
   block (104 fewer transistors with the bench's load cells and buffers). That still left about
   15 minutes, so the bench became two decks run side by side (tools/adc_bench.py): adc_pre, the
   conversion before calibration, and adc, calibration and three conversions, which no longer
   waits for the first. At a 0.15 ns largest step the two took 1.9-2.0 and 9.8-10.6 minutes at
   tt, two samples side by side, but that step was too coarse (note 15); at 0.1 ns see the
   README for the whole run's length.

## Converter accuracy

14. **The converter's code error at +-0.9 V was 8.7 LSB at tt**, over the 8 LSB row (function_typ;
   sample 10001 coded +0.9 V as 981 against 972.3; `signoff sim signoff/arnica.toml adc --corner
   tt --samples 2 --seed 1`). Cause: a gain error of +1.8 %, both signs alike: about 39 fF of
   switch, comparator and wiring parasitic on each top plate shrinks every DAC step by
   C_T / (C_T + Cp), with C_T = 2.18 pF. The samp bench agreed (top-plate parasitic 1.87 % of C_T
   with a 30 fF comparator stand-in). Fix: the CDAC unit from 4.26 to 5.97 fF (C_T = 3.06 pF);
   the same run then gave 5.7 and 6.7 LSB, and 97 uW.
15. **After the larger CDAC, the calibrated offset of sample 10001 was -1.5 LSB at tt** (code 510
   at 0 V; cal_offset_typ allows 1 LSB; sample 10002 gave +0.5 LSB), with the converter decks at
   a 0.15 ns largest step. The calibration chose code 24. Conversions of 0 V with TRIM_OVR at
   codes 24 and 25 (the adc_pre deck of that sample, run by hand) gave 510 and 512 at 0.15 ns, a
   jump of 1 to 3 LSB where the trim bench's step is 1.2 mV (0.6 LSB), and a threshold probe of
   comp_core (threshold +-0.25 mV after +-20 mV decisions, codes 24 and 27) showed no decision
   memory. At 0.1 ns and at 0.05 ns the same conversions gave 511 and 512. Cause: at 0.15 ns
   the simulator's time step moves the release skew by a few ps from decision to decision, which
   acts like noise of about 1 LSB on the conversion's last decisions. Fix: both converter decks
   back at 0.1 ns (as note 4 found for the comparator benches); note 18 keeps the whole run
   within its time.

## Comparator benches across corners

16. **At ss_hot the comp bench found DEC = 1 at the threshold - 1 mV** (code 63, comparator CM
   0.80 V; threshold tracked at -48.4 mV). Cause: the threshold was still moving when the steps
   came: the case began with a change from code 0 to 63 and from CM 0.70 to 0.80 V, the bench
   allowed two cycles to settle, and the tracker's last deltas (under 0.1 mV) could not follow
   the drift. Fix, in the bench: six cycles to settle, then the wide search, then a fine pass from
   2 mV; the threshold then read -50.0 mV and the decisions at +-1 mV differed at every case
   (`signoff sim signoff/arnica.toml comp --corner ss_hot`).

## Trim across corners (open: trim_step)

17. **The largest trim step misses 1.5 mV at ss_hot (1.83 mV) and ss_cold (1.65 mV)**, while
   the reach holds at every corner (`signoff sim signoff/arnica.toml trim --corner
   tt,ss_hot,ff_cold,ss_cold`, schematic; the table at the end). Two causes, found by analysis
   and one probe run; no fix has been tried yet, so this counts no attempt:
   - ss_hot: every step is large (1.7-1.8 mV), because the trim gain s x t0 is 676 mV there
     against 370 mV at ff_cold, a spread of 1.83 where the rows allow about 1.6 (24 mV of reach
     at the weakest corner and 1.5 mV steps at the strongest, with the step near 0.04 of the
     reach). s = I0 / (gm T_int) follows I0/gm, which grows with temperature (0.142 mV/ps at
     ff_cold, 0.211 at ss_hot), while the starving current, a plain mirror of IBIAS, does not
     follow it. The plan's remedy, a starving current with the temperature law of I0/gm, is not
     built yet.
   - ss_cold: the step at the major carries is too large (31 to 32: 1.65 mV, 15 to 16: 1.45 mV,
     against 1.07 mV from 0 to 1). A probe of comp_core at ss_cold, codes 31 and 32 (a 190 ns
     transient, not kept in the project), showed the legs' bias VBS at 0.38-0.39 V, so the
     legs run in weak inversion there, and VBS moving by 15 mV within each cycle after the CLK
     kick (0.3775 V at 7.5 ns after CLK rise, 0.395 V before the next), with the 32-unit leg's
     gate 7 mV behind VBS: in weak inversion a few mV of gate lag moves a leg's current by tens
     of percent, and only that leg's lag was probed. Remedy to try: legs in moderate or
     strong inversion at ss_cold (narrower or longer unit) and a stiffer VBS.

## Length of the whole run

18. **The whole signoff run took about 26 minutes, of which the converter's runs waited 12.**
   Seen in the clean-clone run of .ci/run. Cause: signoff gave the trim and comp benches' eight
   jobs (four corners each) the job slots first, and the comp runs, sharing the cores with the
   trim's 32 runs, held them for about 12 minutes; the converter's 14-minute calibration run
   started only then. Fix: only the trim's runs go at a lower priority (niceness 10,
   tools/comp_bench.py); the comp runs finish in a few minutes and free their slots. The next
   clean-clone run of .ci/run started the converter's runs after 4 minutes and took 19.6 minutes
   in all, with the same figures.

## Building the logic in a fresh clone

19. **The build failed in a clone whose path had capitals** ("vlnggen did not use the patched
   shim"; a clone in a mktemp folder). Cause: ngspice's `set` lower-cases its value, so the
   sourcepath in build/cosim/.spiceinit named a folder that does not exist and vlnggen fell back
   to the installed shim; the build's own check caught it. Fix: `setcs`, which keeps the case.

## Trim across corners, second stage

20. **The trim gain followed temperature and the passives' corner** (s x t0 from 370 mV at ff_cold
   to 676 mV at ss_hot, note 17). Cause: the starving current was a plain mirror of IBIAS, while
   I0/gm of the input pair rises 1.47x from -40 to 125 C (46 mV at ff_cold and ss_cold, 68 mV at
   ss_hot, DC runs of one input device at 10 uA), and the MIM of the starved node (+10 % at the
   slow corners) did not appear in T_int. Fix: the starving current comes from a weak-inversion
   ratio over rppd (n kT/q ln 8 / R, 1.41x from -40 to 125 C), the starved node is an NMOS gate
   (its corner runs 7 % the other way), and the MIM on X and Y grew to 16 fF, so that s carries
   the MIM corner that RG puts into t0.
21. **Long-L units lifted the starved node above VDD and broke the binary weights.** With units of
   0.15/5 um the legs' inversion charge, drawn at CLK rise, lifted S to 1.6 V and the steered
   drain nodes to 3.2 V, and the step at 31 to 32 was 2.6 mV against 1.1 mV elsewhere (a
   comp_core transient at tt, codes 30 to 33). Fix: S is held at VDD until PRE rises after the
   foot closes, every drain node has a cascode and a clamp, each leg is 2^k fingers of one unit
   with its junctions given a unit at a time (a single finger alone had twice the drain area).
22. **S sagged by 0.2 V before its release at ss_cold** through the 2 um precharge PMOS, by an
   amount that differed between the paths. Fix: 16 um. A slowly rising PRE let the path with
   more current start first, so PRE now ends in three inverters.
23. **The cascoded drain nodes sat above the trip of S at ff_cold**, so their capacitance joined S
   before the trip on the set legs only, and the DAC's span there was 22 % short. Fix: the
   cascode bias VC is a diode on top of VBS, so every drain node sits just under VBS, below the
   trip at every corner; the span is then 0.126-0.129 of the starving time at all four corners.
24. **The comparator's bias took some 10 cycles to reach its clocked state** from the operating
   point (skew at code 0 from 265 to 250 ps over 31 cycles, tt), and runs started side by side
   disagreed by 0.3-0.5 mV at their first code. Fix: the VBS decoupling from 20 to 5 pF, the trim
   bench in one run a corner with 14 settling cycles, and the converter decks hold RST_N low for
   20 cycles.
25. **Codes with a binary carry read the code before** (step 31 to 32 of -0.02 mV, then 2.2 mV).
   Cause: a PMOS alone passed VC to the 32-unit cascode's gate slowly at ff_cold, and the gate's
   charge pulled VC down. Fix: a transmission gate, and 20 pF on VC.
26. **The calibration's half unit did nothing.** A series pair of units, and later one unit split
   between D and VDD by two cascodes (47 % to D at DC), moved path A's release by 0.1 ps where a
   whole unit moves it by 8 ps (comp_core transients at tt). Cause not found. The unit H is now a
   whole unit, so the calibration is shifted by about one step instead of half a step
   (D5 stays open, signoff/pending).

Attempts at trim_step, each from `signoff sim signoff/arnica.toml trim --corner
tt,ss_hot,ff_cold,ss_cold` (schematic, nominal devices):

| Attempt | Change | Largest step (mV) tt / ss_hot / ff_cold / ss_cold | Reach, weakest (mV) |
|---|---|---|---|
| first cut | mirror of IBIAS, units 0.3/2 um | 1.33 / 1.83 / 1.07 / 1.65 | 25.7 (ff_cold) |
| 1 | notes 20-21: weak-inversion ratio current, units 0.15/5 um, drain steering, NMOS-gate starved node, X/Y MIM 16 fF, 8 runs a corner | 1.45 / 1.76 / 1.14 / 1.51 | 25.4 (ff_cold) |
| 2 | notes 22-24, one run a corner | 1.18 / 1.75 / 1.72 / 2.51 (steps at the carries) | 28.3 (tt, ff_cold) |
| 3 | note 25 | 1.25 / 1.34 / 1.25 / 1.50 (met) | 29.1 (tt) |
| 4 | PRE about 1 ns after CLK on the starving law (kept) | 1.25 / 2.00 / 1.25 / 1.50 | 29.1 (tt) |
| 5 | PRE on a copy of IBIAS, 2.26 ns at ss_hot (note 28) | 1.18 / 1.59 / 1.31 / 1.50 | 29.1 (tt) |
| 6 | no PMOS clamp on the leg nodes, PRE's timing capacitor 30 fF (notes 38-39) | 1.17 / 1.42 / 1.23 / 1.48 (met) | 29.4 (tt) |

Attempt 3 ran with PRE about 2.5 ns after CLK, which took the decision time to 8.09 ns at ss_hot
(comp bench, all four corners). PRE now rises about 1 ns after CLK on a current of the starving
law, where carries stay within 1 ps of the other steps at all four corners (transients of codes 0,
1, 7, 8, 31, 32, 63); attempt 4 is that netlist, from the first clean-clone run of .ci/run on it
(seed 5).

27. **Shortening PRE brought the carry steps back at ss_hot** (attempt 4: 2.00 mV at 15 to 16,
   1.94 at 7 to 8, against a mean step of 1.31 mV). A comp_core transient at ss_hot, code 27,
   shows why PRE's timing hardly matters below 2 ns: S reached 1.0 V 2.54 ns after CLK whether PRE
   rose at 1.04 or 1.58 ns, and PCHX moved by 4 ps. The legs' currents take about 2 ns to reach S
   after the foot closes, and while they build up the legs do not keep their binary ratio. Only a
   PRE later than that build-up makes S fall on the settled currents.
28. **A later PRE at ss_hot cost a nanosecond at ss_cold** (attempt 5). PRE's current from a copy
   of IBIAS (XPE1 2 um on VBQ, 0.6 uA) in place of the starving law gave PRE 2.26 ns at ss_hot, a
   largest step of 1.59 mV there, and decision times of 5.76 / 5.94 / 5.84 / 7.54 ns (tt / ss_hot /
   ff_cold / ss_cold, comp bench), where attempt 4 has 5.47 / 5.88 / 5.52 / 6.52 ns. A long NMOS on
   VDD as the starving device (0.15/6 and 0.15/8 um) gave PRE 1.0-1.2 ns at both ss corners.
   Attempt 5 was not kept: it still misses 1.5 mV at ss_hot, and it leaves 0.46 ns of the decision
   time before layout parasitics. What would meet both is a release that waits for the legs'
   build-up at the hot corners alone. trim_step stays open (signoff/pending) with attempts 1-5.

## Trim gain at each corner, attempt 4

From the trim bench of the first clean-clone run of .ci/run on the attempt-4 netlist (schematic,
nominal devices, seed 5), with the columns of the first cut's table below.

| Corner | t0 (ns) | s (mV/ps) | s x t0 (mV) | reach - / + (mV) | largest step (mV) | monotonic | zero code |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 4.598 | 0.1032 | 474 | 29.1 / 30.4 | 1.25 | yes | 27 |
| ss_hot (1.08 V, 125 C) | 4.926 | 0.1449 | 714 | 39.9 / 42.4 | 2.00 | yes | 27 |
| ff_cold (1.32 V, -40 C) | 4.756 | 0.0893 | 425 | 29.4 / 30.5 | 1.25 | yes | 27 |
| ss_cold (1.08 V, -40 C) | 5.752 | 0.0945 | 544 | 32.4 / 33.5 | 1.50 | yes | 27 |

Spread of s x t0: 714 / 425 = 1.68.

## Trim gain at each corner of the first cut

From the trim bench of the first cut's `signoff run signoff/arnica.toml --seed 1` (schematic,
nominal devices: the trim bench draws no mismatch). t0 is path B's release at code 0
(CLK rise to PCHX at VDD/2), s the offset per ps of release skew (fit over the 64 codes), reach
and step as the trim rows read them.

| Corner | t0 (ns) | s (mV/ps) | s x t0 (mV) | reach - / + (mV) | largest step (mV) | monotonic | zero code |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 2.869 | 0.1599 | 459 | 32.3 / 33.9 | 1.33 | yes | 27 |
| ss_hot (1.08 V, 125 C) | 3.207 | 0.2109 | 676 | 46.7 / 49.1 | 1.83 | yes | 27 |
| ff_cold (1.32 V, -40 C) | 2.615 | 0.1417 | 370 | 25.7 / 27.0 | 1.07 | yes | 27 |
| ss_cold (1.08 V, -40 C) | 3.456 | 0.1328 | 459 | 29.7 / 31.3 | 1.65 | yes | 27 |

Spread of s x t0: 676 / 370 = 1.83 (plan: at most 1.45).

## Calibration centring

29. **A half unit for the calibration's shift cannot be had from longer or split units.** Path A's
   H unit shifts the calibration by 0.83 step (trim bench, tt). H as one 0.15/10 um unit, which
   carries about half a unit at DC, shifted it by 0.015 step, and H split between D and VDD by two
   equal cascodes by 0.135 step (trim bench, tt, each). Both are consistent with note 27: what
   reaches D within the release is the part of a leg's current that has built up, and a longer or
   shared channel builds up far more slowly. D5 stays open (signoff/pending).

## Converter at ss_cold

30. **Both converter decks stopped at ss_cold with "Transient op failed, timestep too small"**
   (gmin and source stepping failed first; the first clean-clone run on the second-stage netlist).
   Cause: the top plates and the bootstrap capacitors float while their switches are off (note 12),
   and at ss_cold the transient operating point found no solution either. Fix: `rshunt=1e12` in
   both decks, 1 Tohm from every node to ground, which leaks 1 pA at 1 V. ss_cold then ran:
   calibrated codes 512 and 513 at 0 V, code error 5.7 and 6.7 LSB.

## Drawn comparator core

31. **Magic extracts every finger of a multi-finger PCell as a device of its own**: 1761 devices
   where the schematic has about 200, which would multiply the model evaluations of every bench on
   the extracted core. Fix: tools/merge_fingers.py merges parallel fingers (same model, length and
   finger width, one gate and bulk net, one pair of source and drain nets) into one device with
   w summed and ng counted, keeping Magic's capacitors; `make layout` writes it to
   build/pex/comp_core.spice, and the configurations sign off on it (extracted), which signoff
   holds to the schematic and to Magic's capacitance.
32. **On the first extracted core the comparator stopped tracking at code 63** (comp bench, tt: DEC
   = 1 at 5 mV below the tracked threshold) and the offset at the neutral code was -9.9 mV (offset
   bench, tt, nominal devices). Cause: wiring capacitance from Magic's extraction of 320 fF on each
   starved node, whose device capacitance is about 170 fF, so the release came much later, and A/B
   differences of 30 % on the base leg's node (587 / 758 fF), 10 % on VC and 7 % on VBS, which
   shift the neutral code. Fix, in part: each path's cascodes in one compact block beside the
   other's, mirrored, so that S carries 34 fF of wiring on either side and the offset at the
   neutral code is +1.2 mV (offset bench, tt). Not fixed: the leg nodes N0..N5 still carry 42-211
   fF of wiring, nearly all of it coupling to the gate lines and other nodes in the channels
   between the switch rows, the leg array and the cascode blocks. A leg delivers its current to S
   only once its node has moved by the cascode's change of VGS, with a time constant of C(N) over
   the cascode's gm (about 8 uS a unit), so the one-unit leg takes some 10 ns where the 32-unit
   leg takes under 1 ns: the trim's reach shrinks and the releases come later. The reset devices
   of the small legs must sit beside their units (signoff/pending, leg_node_wiring).

## Second-stage run time and power-up

33. **A converter run at 4 corners x 2 samples did not fit the CI budget** (each deck 10-15
   minutes at a 0.1 ns step throughout). Fix: tools/ngstep.py holds the step to 0.1 ns while CLK
   is high and lets it grow to 0.5 ns in the rest of the low half, the decks keep trtol 7, the two
   gates of one sampling enable share one timing chain (sample_pair, 44 fewer transistors), and
   RST_N and the trim inputs enter the logic without kit inverters (16 fewer). A deck then took
   2.3-2.8 minutes alone, and an adc run 5.1-5.8 minutes in the clean-clone run (two decks side by
   side, eight runs sharing the cores).
34. **The calibration sampled VCM 44 mV low**, a comparator common mode of 0.700 V at tt (samp
   bench), and after power-up VCM charged with a 1.5 us time constant. Cause: the plates' charge
   shared onto VCM, and the divider's 75 kohm against its decoupling. Fix: vcm_gen became a
   compensated divider with its 210 pF split between VREF and VSS, so VCM follows VREF/2 through
   the ramp (powerup bench: settled at the end of the ramp at every corner), and the calibration's
   common mode is 0.741 V at tt against 0.743 V for conversions.
35. **The noise bench's skew read 1-10 ps apart from run to run** when taken as the difference of
   two release times printed separately. Fix: the skew is one trig/targ measure, and the .noise
   decks hold X and Y 0.1 V below VDD, where the preamp integrates.
## Benches on the extracted core

36. **The comp and trim benches lost the threshold on the extracted core.** The comp bench found
   DEC = 1 at 1 mV below the tracked threshold at code 63 (tt), and the trim bench's fine pass
   from 2 mV did not reach the threshold at H (code 27 with CAL) at tt, ff_cold and ss_cold and at
   the carry 31 to 32 at ss_hot. Cause: after a code or common-mode change the extracted core's
   threshold keeps moving for longer than the schematic's (still moving after 14 cycles; settled
   after 40 at tt), and H's shift and that carry step exceed 4 mV there. Fix in the benches: 40
   cycles of settling in each comp case, and fine passes from 8 mV at the carries of three bits or
   more, at H and at the code after it. The figures that follow are the extracted core's (README):
   trim reach +16.8 / -25.2 mV at tt with the zero code at 36 and steps of up to 4.0 mV (6.0 mV at
   ff_cold, not monotonic), decision time 8.55-13.25 ns, and the converter's rows missed at tt
   (calibrated offset 2.5 LSB, code error 9.7 LSB, 261 uW).
37. **The clean-clone run took 37.7 minutes and 205 CPU-minutes** (every comparator and
   converter row on the extracted core, the trim bench on both mismatch samples at tt as a row of
   the project). The trim
   runs take about 16 minutes each, and signoff started the two sample runs only after the
   converter's, 18 minutes in. Fix: the per-sample trim row is out of CI (signoff/pending) while its
   runs give no figure on the extracted core, the trim bench's ordinary fine pass ends at 31 uV in
   seven steps instead of eight, and the two configurations run side by side, the drawn core's on
   one core (tools/signoff_all.sh). The closing clean-clone run took 32.3 minutes and 220
   CPU-minutes, still over the aim (signoff/pending, ci_length).

## Drawn trim DAC, second try

38. **Attempt 6 at trim_step: no PMOS clamp on the leg nodes.** Each leg's node had an NMOS reset
   and a PMOS clamp to VDD, and the clamp's well kept both far from the leg's units in the drawn
   core. With the NMOS reset alone a clear leg's node sits a threshold below VDD. On the schematic
   the largest step then fell at ss_hot from 2.00 to 1.42 mV, and trim_step is met at every corner
   (`signoff sim signoff/arnica.toml trim --corner tt,ss_hot,ff_cold,ss_cold --schematic` at commit
   5b23479, nominal devices):

   | Corner | t0 (ns) | s (mV/ps) | s x t0 (mV) | reach - / + (mV) | largest step (mV) | monotonic | zero code |
   |---|---|---|---|---|---|---|---|
   | tt | 4.590 | 0.1032 | 474 | 29.4 / 30.5 | 1.17 | yes | 27 |
   | ss_hot | 4.889 | 0.1459 | 714 | 36.0 / 37.7 | 1.42 | yes | 27 |
   | ff_cold | 4.743 | 0.0894 | 424 | 29.6 / 30.5 | 1.23 | yes | 27 |
   | ss_cold | 5.747 | 0.0944 | 542 | 32.9 / 33.6 | 1.48 | yes | 27 |

39. **PRE rose 2.7 ns late on the drawn core.** A comp_core transient at tt (code 27, inputs 1 mV
   apart, 20 cycles, on the schematic and on the extraction) put PRE 3.75 ns after CLK, against
   1.03 ns on the schematic: PREB's 9 fF of wiring, 2.4 fF of it to CLK, came on top of the 3 fF
   that the starving current was sized for. Fix: a 30 fF timing capacitor (a 1.9 x 1.9 um gate)
   and ten times the current (XPD1S 10/2 um). PRE then rises 1.07 ns after CLK on the schematic and
   1.66 ns on the drawn core, and the comp bench's decision time on the drawn core at tt fell from
   8.81 to 7.24 ns.
40. **The drawn trim DAC is not monotonic: its leg nodes settle too slowly.** A leg's node must
   fall by the cascode's change of gate-source voltage, about 0.2 V, on the leg's own current (0.3
   uA a unit) before that current reaches the starved node. While the node is still high, a set
   leg's cascode goes into triode as S falls, and the node's capacitance joins S: in the trim
   bench at tt on the drawn core, setting the one- and two-unit legs delayed the release (code 0
   to 1 by 10 ps, 2 to 3 by 12 ps) where each step should advance it by 13 ps. The nodes settle in
   time under about 1.5 fF a unit plus 5 fF, which the schematic has. The trim bench, run by hand
   at tt on copies of the extraction of commit ae2f7f0 with capacitors deleted, showed where the
   loss lies: without the wiring of the leg nodes the trim was still not monotonic (largest step
   1.48 mV, a step of -0.54 mV; PRE was still late, note 39), and without any wiring of the trim
   array it was monotonic (largest step 0.92 mV). Three layouts of the trim array have been tried:

   | Layout | Leg nodes N0..N5, path A / path B (fF) | Trim bench at tt |
   |---|---|---|
   | 1, compact cascode blocks (note 32) | 61 / 67 / 65 / 84 / 113 / 147, and 99 / 80 / 81 / 82 / 143 / 211 | reach +16.8 / -25.2 mV, largest step 4.0 mV, not monotonic |
   | 2, resets in the cascode blocks, the blocks' exits in a channel of their own | 19 / 30 / 31 / 58 / 99 / 129, and 22 / 38 / 41 / 78 / 130 / 196 | threshold lost at code 14 (fine passes from 2 mV) |
   | 3, as 2 with the binary legs' units in the middle eleven columns | 19 / 35 / 33 / 41 / 57 / 68, and 22 / 37 / 36 / 51 / 94 / 84 | reach +15.9 / -32.2 mV, largest step 3.0 mV, not monotonic, zero code 42; at ss_cold threshold lost at code 13 |

   Layout 3 is kept (commit 9d96ca4); its base leg's node carries 332 / 435 fF. The trim bench's fine passes now start from 4 mV, so that they bracket the drawn core's
   steps. What would meet the budget is each leg's cascode and reset beside its units: a strip of
   them above the middle columns, which the column wires and the lanes of the gate lines now
   cross, or a cascode for every unit, which needs a schematic of one device a unit (some 1,100
   devices, about five times the simulation time of every bench). The trim rows stay open on the
   drawn core (signoff/pending, leg_node_wiring).

41. **The drawn core's figures moved between two runs of the same netlist and seed**: a positive
   reach of 9.8 against 11.1 mV at ss_cold, a largest step of 4.99 against 6.03 mV, and noise_total
   0.433 against 0.567 mV at ss_hot (the closing clean clone of commit 6debac1 and `make signoff`
   in the working checkout at a4f9d3e). Cause: the two GDS files differed in Metal2, Via2 and
   Metal3. layout/trim_array.py took the cascode blocks' legs from a Python set, whose order
   follows the string hash that changes with each process, and the lanes from the array's channel
   to the blocks' channel went to the nets in that order. The trim, which is not monotonic, turned
   the small differences of wiring into different figures. Fix: the legs are sorted and the lanes
   go to the nets in a fixed order; tests/test_trim_array.py draws the array under two hash seeds
   and compares every layer.

## Converter model

The model (model/arnica_sar_model.sv, around rtl/arnica_ctrl.sv, in Icarus) takes its offset table
from threshold tracking on comp_core, its DAC weights and tracking law from a run of the converter's
analog blocks with the clock stopped, and its noise from the noise bench (.noise estimates). In the
adc bench it runs without noise, because ngspice's transient is noiseless, and is compared with the
transistors on the calibrated codes at 0 V and +-0.9 V. The three notes below are the tries at the
agreement row, each run as `signoff sim signoff/arnica.toml adc --corner tt --samples 2 --seed 4`.

42. **Attempt 1: thresholds from the neutral code, then the calibration's end code.** The table is
   linear between thresholds tracked at codes 27, 0, 9, 18, 36, 45, 54 and 63 (and 27 with the
   calibration unit on), one run from the operating point at code 27; the model calibrates on it,
   and a second run tracks its end code and both neighbours with the unit on, and the end code
   without. model_err_lsb 4 and 2 LSB (samples 40001, 40002), against at most 1. The model ended at
   trim codes 23 and 56, the transistors at 26 and 47. Kept, as the best of the three, with its
   first run thinned to codes 27, 0, 32 (the calibration's first trial) and 63 for the run time of
   CI (note 46); so thinned it gave 2 and 2 LSB at tt and 2 and 5 LSB at ff_cold (`signoff sim
   signoff/arnica.toml adc --corner tt,ff_cold --samples 2 --seed 4`), where the eight codes had
   given 8 and 4 LSB at ff_cold in the clean-clone run at commit ca5ca98. Its second run was then
   cut to the end code alone, with and without the unit (note 46).
43. **Attempt 2: the table walked up from code 0, as the reset leaves the trim.** Same codes in
   ascending order, the second run started at code 0. model_err_lsb 5 and 8 LSB, end codes 21 and
   40. The calibration unit's shift came out +7.0 mV, where attempt 1 read -3.8 to -4.0 mV and the
   trim bench +5.0 mV at tt (nominal devices).
44. **Attempt 3: the calibration's path replayed on the comparator.** The second run held code 0,
   then tracked each trial code of the model's path for eight cycles with the unit on, as the
   calibration visits them. model_err_lsb 5 and 6 LSB; in sample 40002 the model then found the
   transistors' code, 47, but its table took the offset there from codes 45 and 54, 4 LSB away
   from what the converter shows.

   Cause, from the three: the drawn trim's offset at a code depends on the codes of the tens of
   cycles before. At the neutral code the offset bench (from the operating point at code 27) reads
   -4.0 mV with nominal devices, and the trim bench, which comes up from code 0, -11.4 mV; the
   converter's own conversion before calibration (code 0 through the reset, then 27) agrees with
   the second. This follows from the leg nodes and the base leg's node that settle over many
   cycles (note 40, 332-435 fF on the base leg's node). A table of fixed offsets cannot hold it,
   so the row stays open until the trim array is drawn with its nodes within the settling budget
   (signoff/pending, leg_node_wiring). On the schematic, whose trim is monotonic and settles within
   a cycle, the model was not compared, because the converter's rows run on the extracted core.

45. **The model bench's offset table failed on the drawn core**: "the trim does not rise about the
   neutral code" (offsets -2.8 and -5.0 mV at codes 24 and 30, tt, sample 1). The model bench takes
   its table from the noise bench's three tracked codes, which is enough for a spectrum, since
   the table moves only the calibrated DC offset, which the SNDR leaves out. Fix: a uniform trim
   with the size of the mean step about the neutral code, whatever its sign on the drawn core.

46. **The clean-clone run at commit ca5ca98 took 36.6 minutes and stopped the four trim runs at
   their 30-minute limit** (195 CPU-minutes). The trim runs had been started at niceness 10, so
   that the converter's runs took the cores first. With the model's block runs in every adc run
   (the converter's offset table, its refinement and the front-end run side by side with the two
   decks) and in the model bench, there were always more ready processes than cores, and the trim
   runs, which need about 16 CPU-minutes each, were starved. First fix (commit bec6863): the trim
   bench listed first and run at normal priority with a 40-minute limit, two job slots for
   comp_core's configuration, and the adc bench's offset table tracked at four codes instead of
   eight. That clean-clone run passed in 35.0 minutes and 242 CPU-minutes, 4.9 of them in the
   planted faults, which signoff runs last. Second fix (commit 9bfbb42): the converter's
   configuration took a job slot a core, so that the faults' eight model runs would go in one
   wave; the tests run beside the layout's build; the trim bench's fine passes stop at 62 uV
   instead of 31 uV (one cycle less a code); the adc bench's refinement tracks the end code alone.
   That run passed in 36.0 minutes and 257 CPU-minutes: with ten job slots on eight cores the
   adc runs' four processes each crowded the cores, and the faults took 5.4 minutes all the same.
   The slots went back to the first fix's (six for the converter, two for comp_core), keeping the
   shorter benches; that run (commit ed9ba2f) took 36.0 minutes and 250 CPU-minutes. The drawn
   trim's figures moved with the fine pass's length (largest step 3.47
   against 4.01 mV at tt), since its offsets depend on the cycles before (note 44). The CI aim of
   30 minutes stays missed (signoff/pending, ci_time).

## Drawn trim DAC, third try: one unit cell

Each note below was found with runs at tt on the extraction of the drawing named, `signoff sim
signoff/arnica.toml trim --corner tt` unless another bench or corner is named, with nominal
devices.

47. **The trim array was redrawn from one unit cell, and its leg nodes came out in proportion,
   but the trim was still not monotonic.** Every unit of the six legs, the base leg and H became
   one cell 1.45 um wide, a column of its unit finger, its cascode and its reset on one diffusion
   pad of the leg node, with its own Metal2 segment of the node's strap bridged to the next cell of
   the same leg. Legs are rows of such cells, path A the mirror image of path B, a dummy cell at
   each row's end. The base leg's cells carry a reset held off (XRB in the schematic), so that a
   base unit's node is a leg unit's. Every leg, base and H node then carried 0.39-0.46 fF of wiring
   a unit, at most 0.16 fF beyond 2^k cell shares, and paths A and B were equal. The trim bench
   read a largest step of 2.15 mV and a step of -0.06 mV at nine codes, and a fit of six bit
   weights to the 64 offsets put leg 0 at 1.6 times its share (note 48).
48. **The cascode gate lines were as stiff as their wiring, not as their legs.** Each leg's
   transmission gate stood at the row's end and fed a gate line of 17-27 fF of wiring whatever the
   leg's size, against about 1.8 fF of cascode gate a unit, with 11 fF between neighbouring lines.
   At CLK rise the cascodes' channel charge pulls their gate line down, and the leg's current
   builds up at D only as fast as the gate recovers (notes 27 and 29), so a small leg on a heavy
   line delivered more than its share. With every capacitor on the gate lines deleted from the
   extraction the trim was monotonic (largest step 1.20 mV), and on the schematic 7 fF added to G0
   and GH alone took the largest step from 1.20 to 1.52 mV (1 fF: 1.26 mV). Fix: the gate switch
   went into the unit cell. Each cell now also holds a PMOS from VC and an NMOS to VSS on the
   leg's T_kB line, which also gates the reset, and its own strap of the cascode gate, so that a
   leg's gate net is 2^k cells as its node is. The base leg's cells hold the same switch, on. The
   transmission gate's NMOS went, since with VC near 0.74 V it hardly conducts. On the schematic
   (`--schematic`, all four corners) the trim then read a largest step of 1.33 / 1.45 / 1.45 / 1.45
   mV (tt / ss_hot / ff_cold / ss_cold), monotonic, with the trim bench of note 51. On the
   extraction every gate net carries 2.62-2.76 fF a unit, at most 0.14 fF beyond 2^k cell shares.
49. **After a carry the skew took some 20 cycles to settle.** On that drawing the trim bench read
   the carry from 31 to 32 as -2.08 mV. A run that held code 31 for 20 cycles and then 32 for 50
   showed why: switching on the 32-unit leg drew the charge of its gate net (about 140 fF, half of
   it wiring) from path B's cascode bias VCB, which fell by 3.7 mV and recovered over some 20
   cycles through its diode, and path B released up to 30 ps late meanwhile. Path A's bias, which
   no code change touches, stayed. On the schematic the same change moved VC by 0.7 mV. Fix: one
   cascode bias for both paths (XMPA and XMPB on one node VC, the two trim_idac instances on it,
   joined on Metal4 below the array). A code change's charge then delays both releases alike, and
   in the same run the skew took its new value within two cycles and held it to 0.5 ps, while both
   releases drifted together by 1 ps a cycle as the bias settled from the operating point.
50. **The starved node kept the charge its trim was sized for.** The drawn D lines put 42.2 and 42.7
   fF of wiring on SA and SB, where the largest step at ss_cold had 1.4 % of margin on the starved
   node's charge on the schematic. XCS went from 3.5/3.5 to 2.95/2.95 um (106.8 fF of gate charge
   over the swing of S, 12.27 fF/um2 from a ngspice run at tt), so that the drawn node carries 149.0
   and 149.5 fF against the 150.3 fF of the schematic's 3.5/3.5 um. `make layout` prints both.
51. **The trim bench misread the carry to 32 at ss_cold on the schematic.** With two cycles of
   settling after each code, its first fine decision at code 32 still saw code 31, and the
   tracker, whose fine pass cannot undo a first step the wrong way, read a step of -0.06 mV while
   the release times at the ends of the segments stepped as they should. The carries of three bits
   or more, H and the code after it now settle for four cycles and start their fine pass from 4 mV
   (largest step 1.45 mV, monotonic), and the other codes start from 2 mV with six steps, one cycle
   less a code, since no step of a monotonic trim reaches 2 mV.

52. **The clean-clone run took 16.5 minutes and 110.7 CPU-minutes** (commit 3eb3020), against
   36.0 minutes and 250 CPU-minutes on the first drawing (note 46). Each comparator bench ran about
   three times faster on the unit-cell drawing (trim 6.3-7.3 minutes a corner against 22.9-25.4),
   whose nodes settle within the cycle, and the converter's runs took 3.2-4.9 minutes against
   9.8-11.1. The comp bench settles for 14 cycles a case instead of the 40 that the first drawing
   needed: at tt the two gave the same decision times within 0.01 ns and thresholds within 0.13 mV
   (`signoff sim signoff/arnica.toml comp --corner tt`, once with each). The CI aim of 30 minutes
   and 200 CPU-minutes is met.

## Trim at the high supply and cold

Notes 53 and 54 come from the trim bench on the extracted core, `signoff sim signoff/arnica.toml
trim` at the corners and supplies named, and from a shortened copy of it run by hand on copies of
the extraction with a change edited in: codes 27, 0, 1, 63 and 62 alone, tracked as the trim bench
tracks them, which gives the reach at both ends and the step from code 0 to 1, the largest step of
every full run in this section.

53. **The trim's reach missed 24 mV at 1.32 V and -40 C with typical and slow transistors**: 22.0 /
   22.1 mV at tt and 21.5 / 20.7 mV at ss with wcs passives (commit 93cb0a1). The locked corners
   pair that supply and temperature with fast transistors alone, where the trim gain is highest.
   From 1.2 to 1.32 V at -40 C (tt, shortened bench) s fell by 17 % (0.0734 to 0.0620 mV/ps), while
   the skew between codes 0 and 63 grew by 5 % (680 to 711 ps). The integration time grows with the
   latch's trigger depth, VDD less an NMOS threshold, so s falls fastest with VDD where that
   threshold is high, cold and slow. The release's skew should grow with it, but the starving current
   itself rose by 4.7 % from 1.2 to 1.32 V (DC runs of the bias alone: MGB's drain, and the PMOS
   mirrors above it, follow VDD) and took back half of the skew's growth. At ff and 125 C s hardly
   moves with VDD. Over the twelve crossings of 1.08 and 1.32 V, -40 and 125 C and tt, ss and ff
   (shortened bench) the reach ran from 20.9 mV (ss, 1.32 V, -40 C) to 36.6-39.3 mV at ff and 125 C,
   where the step from code 0 to 1 was 1.33 mV. That spread, the strongest crossing's mean reach
   over the weakest one's reach, is 1.81, where the step near 0.037 of the mean reach allows about
   1.6 for 24 mV at the weakest crossing and 1.5 mV at the strongest.

   Attempts, each on copies of the extraction, with the shortened bench at ss, 1.32 V, -40 C
   (weakest reach) and ff, 1.08 V, 125 C (largest step) among others:

   | Attempt | Change | Weakest reach (mV) | Step 0 to 1 at ff, 1.08 V, 125 C (mV) | Outcome |
   |---|---|---|---|---|
   | 1 | the release inverter's NMOS 2 to 4 um, for a lower, flatter trip | 21.3 | 1.45 | the gain rose everywhere, most at ff and hot |
   | 2 | a 2/2 um NMOS diode under the release inverter's NMOS, for a trip a threshold higher | 18.8 | 1.20 | offset at code 27 of +4.8 mV and a step back at code 63 (ss, 1.08 V, -40 C) |
   | 3 | the starving current held at its 1.2 V value at each corner (an ideal source for the PMOS mirror) | 21.6 | 1.33 | spread 1.70: flat with VDD is not enough |
   | 4 | XCS's source and drain on an ideal 0.2 or 0.35 V, so that the starved node's charge counts from a threshold above it | 21.1 / 19.4 | 1.33 / 1.20 | the release followed VDD more, but slow and cold lost the most charge: spread 1.76 at 0.35 V |
   | 5 | a PMOS gate to VDD for part of XCS | 20.6 | 1.33 | no gain in spread |
   | 6 | attempt 3 with the starving current 20 % higher at 125 C than at -40 C | 21.6 | 1.20 | spread 1.49 |

   Fix, after attempt 6: RX, an rppd resistor from VDD to GS (300 um of 0.5 um in four lengths),
   with RG cut from 20 to 9 um. RX's current rises with VDD and barely with temperature, and it
   lifts GS under the ratio's own PTAT voltage: the starving current then rises by 0.3-3.1 % from
   1.2 to 1.32 V (DC runs of the bias alone at tt, ss and ff, -40 and 125 C, against 3.7-5.3 %
   before), and 1.69 times from -40 to 125 C at tt, against 1.41 times. The MIM on X and Y went from
   3.3 to 2.6 um, which shortens the integration and raises s by 12-20 % at the locked corners. The
   full trim bench then meets every trim row at all twelve crossings (note 54), and the comp bench's
   decision time fell at every locked corner.

54. **With RX the trim meets its rows at every crossing** of 1.08 and 1.32 V, -40 and 125 C with
   tt, ss and ff (full trim bench, the table in Corner crossings, Trim): the weakest reach is 25.5 mV
   (ss, 1.32 V, -40 C, positive side), the largest step 1.45 mV (ff, 125 C, at both supplies), and
   every run is monotonic. The decision time misses 8 ns at ss_cold alone (8.26 ns, against 8.48
   before the fix). At 1.08 V the offset at the neutral code is -2.5 to -4.0 mV on the drawn core
   (0.0 on the schematic), which the positive reach gives up there; PCHY's 6.6 fF of wiring to CLK
   and PCHX's 5.4 fF to PRE account for about 1.6 mV of it at ss, 1.08 V, 125 C (shortened bench
   with those capacitors deleted from the extraction).

## Cells and testbenches

The reasons behind sizes and methods that the cells and testbenches do not state beside their
lines. Figures come from schematic runs at tt unless a corner or run is named.

**cdac.** Each half of n unit plates is one cap_cmim instance whose w and l give the area and the
perimeter of n plates, w = s (n - sqrt(n^2 - n)) and l = s (n + sqrt(n^2 - n)), where s = 1.9423 um
is the side of a unit plate (1.5 s^2 + 0.16 s = 5.970 fF). With the fringe in proportion the binary
ratios hold at every cap corner. The b0 halves are one plate of 1.3583 um each, whose fringe share
of 7.3 % against the unit's 5.2 % costs 0.1 % of a unit at cap_wcs. w and l are therefore the
array's equivalent, not a drawn plate.

**bp_drv.** The last inverter of each driver sits on VREF, so that a plate swings exactly from VSS
to VREF and the array's charge comes from the reference. Its PMOS, gate driven to VDD, is off with
VSG of at most -0.08 V. Sizes scale with the half's capacitance for a time constant near 0.85 ns
at ss_cold, so that a b8 step of 128 LSB is within 0.01 LSB after 12 ns, inside the 15.6 ns half
clock. From b5 down, minimum devices are already faster than needed.

**sample_sw and sample_pair.** While EN is low, CB is held at VSS and CT at VDD, so that CBOOT
holds VDD, and G is held at VSS through the cascode MN4. When EN rises, MN3A pulls X to CB, MP2 puts
CT on G and MNIN puts IN on CB, so that CT and G ride at IN plus about VDD and the main NMOS sees a
VGS of about 0.93 VDD whatever IN is. MN3B keeps X at CB while G is high, because MN3A alone stops a
threshold below VDD and would leave MP2 with more than VDD across it. The local timing (ENd four
inverters after EN, C = EN and ENd, R = EN or ENd, RB2 = not R) connects CT only after G and CB
are released and grounds CB only after G is low, so that MNIN is off before CB is grounded and IN
is not disturbed at the sampling instant. Terminal pairs stay within VDD when settled and within
VDD + 0.08 V on the edges (ss_cold, a 1 V step through 500 ohm). MN4 is the exception. At turn-off it
conducts only once R is a threshold below VDD, while G still sits at IN + VDD, so its drain-source
reaches about IN + Vth (1.7 V at IN = 1.0 V) for a few tens of ps. A 0.3 um driver of R gave 1.61 V,
and a 0.15/2 um one 1.43 V with twice the pedestal, so the fast pull-down is kept. Only a pull-down
whose upper gate rises above VDD, or one that parts G from CT first, would remove it.

The main NMOS (8/0.13 um, 110-160 ohm at ss_cold) settles 3.1 pF through the 500 ohm source to far
below 0.1 LSB in the 156 ns track, with a tracking distortion of -74 dBc on one side. Its channel
charge, about 10 fC, is nearly constant, so the pedestal (-4 mV) is mostly common mode and its
signal-dependent part is -0.1 % of gain. L = 0.13 um also leaks least when off, because the kit's
longer devices have the lower threshold. The PMOS is 0.15 um wide, because it conducts from a plate
lifted to 1.25 V above VDD (1.6 nA at ss_hot, where 0.5 um leaks 11 nA). sample_pair builds the
timing once at twice the width, so that both sides open on the same edge of R.

**short_sw.** The short stays on through every calibration decision, so that switch leakage at
125 C cannot build a differential between the floating plates. After the lift both plates sit near
0.75 V, where at ss_cold the NMOS is off and the PMOS carries the short. Its 18 kohm give a 28 ns
time constant with C_T/2, so a decision's kickback falls to about a third by the next decision. In
conversion a plate lifted to 1.25 V sits above VDD at the slow corners, so the PMOS is two small
devices in series, which leak 30 % less than one of the same on-resistance (7 nA at ss_hot).

**vcm_gen.** Two 150 kohm rppd resistors with equal decoupling from VCM to VREF and to VSS make a
compensated divider, so VCM follows VREF/2 through a power-up ramp instead of charging with
75 kohm x 210 pF (16 us). The VCM sample takes the plates' charge from the decoupling, about 3 % of
the plates' distance from VCM, 5-8 mV over the corners from plates at 0.25 V, where a power-up leaves
them. The MOS capacitors use L = 10 um, where the threshold is low, and their gate leakage moves VCM
by at most +1.1 mV (ff_cold). The divider draws 3.4 uW at tt.

**ref_decap.** The largest charge that one decision draws from VREF is the lift, 0.52 pC net
(ff_cold). Through the testbench's 10 ohm, VREF is within 1e-3 LSB of its value at the decision
instant with or without the capacitor. The capacitor is sized for the package. With a bond wire of
about 2 nH (estimate) and no decoupling the lift rings VREF down by 34 mV, and 5 pF holds the dip to
10 mV, critically damped. vcm_gen's decoupling adds about 53 pF at high frequency.

**comp_dt and tail_clk.** The input pair (4/0.26 um) keeps VGS under 0.5 V at 10 uA at ss_cold,
which leaves 0.2 V for the tail at a common mode of 0.70 V. The tail switch drops under 20 mV, and
the tail source is eight unit fingers against the two of the IBIAS diode (20 uA). The precharge
switches hold X and Y within 30 mV of VDD against the tail current while a release is pending. A
starved latch tail had a stable midpoint (note 2). The two inverters of tail_clk take a few tens of
ps against a release of about 2 ns, so the tail leads the earliest release (code 63) at every
corner.

**trim_idac.** A unit of 0.15/5 um is in moderate to strong inversion at every corner (gm/I 8-11
/V at 0.3 uA), where 4 mV of threshold mismatch moves a unit by about 4 %. VC is a diode of cascode
units at a quarter of their density on top of VBS, with L = 1 um for its lower threshold, which
leaves the PMOS mirror above it 0.2 V at ss_cold. Both paths share VC (note 49). A clear bit
grounds its cascode's gate and hands the leg to VDD through an NMOS reset, so that its node never
pulls on D. Every unit switches its own cascode gate, a PMOS from VC and an NMOS to VSS on the
leg's T_kB, so that a leg's gate net scales with the leg as its node does (note 48). The leg gates
stay on VBS, because switching the gates of long units drew up to 0.5 pC from VBS at each code
change.

**Comparator testbenches.** The comparator runs clocked without pause, as in the converter, and an
ideal tracker outside the IP follows its threshold. After each decision it moves the differential
input by -delta where DEC = 1 and by +delta where DEC = 0, with delta halving every cycle.

| Testbench | Cases | Tracking | Prints |
|---|---|---|---|
| trim | codes 0 to 63 at 0.75 V, then 27 with CAL | 14 + 11 cycles from 32 mV for code 0, then 2 + 6 a code from 2 mV (4 + 7 from 4 mV at carries of three bits or more, at H and the code after it) | reach, largest step, monotonicity, zero code, t0, s, s x t0, trim_table.csv |
| comp | codes 0 and 63 at 0.70 and 0.80 V | 14 cycles of settling, 11 from 32 mV, a fine pass of 6 from 2 mV, then threshold - 5, + 1 and - 1 mV | every decision time and the worst, tdec_ns |
| sweep | codes 0, 9, 18, 27, 36, 45, 54, 63 at 0.75 V | as comp | tdec_CODE_ns, tdec_sweep.csv |
| offset | code 27 at 0.75 V | 14 + 11 cycles from 32 mV | offset_mv, for the seed scan |
| wake | code 0 at 0.75 V, VDD and IBIAS rising from zero in 50 ns (uic), outside CI | 8 cycles, then 18 searches of 14 cycles from 128 mV, each from zero, and an idle cycle | settle_us, the time from the end of the ramp after which every search lies within 0.1 LSB of the last one, and vc_settle_us and vbs_settle_us (within 1 %), wake_track.csv |

The decision time runs from CLK rise to DEC at the core's pins, and a case fails unless the steps
of +1 mV and -1 mV give 1 and 0. A run fails where the tracker did not bracket the threshold.

**Noise testbench.** ngspice has no periodic noise analysis and its devices are silent in a
transient, so each source is taken at a DC point that stands for the phase in which it acts. Its
one-sided density is integrated from 100 kHz, below which it acts as a slow offset, to 1/(2 T), the
noise bandwidth of a box integrator of that phase's length T. For the release jitter, CLK is high,
both starved nodes are held at 0.8 V, path B is at code 0 and path A at 27. The output
t_A dI_A / I_A - t_B dI_B / I_B is the skew that each path's current noise makes over its starving
time, so bias noise common to both paths cancels as it does in the release. The skew noise times
the trim gain s (offset against skew over codes 24, 27 and 30, from a short transient) is
jitter_mv. For the preamplifier, both starved nodes are held at 0.2 V, X and Y 0.1 V below VDD and
the inputs at 0.75 V. comp_mv is the input-referred density of the X - Y current over
T_int = I_D / (gm s), the integration time that the trim itself sees. The latch fires about 0.5 ns
after the release, long before X reaches an NMOS threshold, so no node crossing marks the end of
the integration.

**Time step of the converter decks.** The command-line ngspice holds one largest step for a whole
run, read from the .tran line at every start or resume, and breakpoints would cut the order and the
step at each one. tools/ngstep.py runs a deck in the shared library instead, whose synchronisation
callback sets each step, and starts its schedule at the initial transient solution, so that a
pseudo-transient operating point keeps its own steps.

**Logic in ngspice.** Inverters rather than buffers stand at the logic's analog pins (half the
transistors, the same output stage as sg13g2_buf_1), and the inversion is undone at the d_cosim
ports. The bridges are ideal, with the threshold at half the logic supply on the rail-to-rail
outputs of the input inverters, so the threshold that the circuit sees is the kit cell's own. The
outputs follow the falling CLK edge by about 0.1 ns at tt.

**Sampling testbench (samp).** Three front ends of both sides run a calibration sample and two
conversions on the logic's timing, and a fourth pair tracks a 0.99 MHz sine at -1 dBFS with its
switches held on. Conversion 2 starts with a full-swing step of the input at the start of its
156 ns track. The figures, the worst over the six sides unless a converter is named:

| Figure | What |
|---|---|
| settle_lsb | top plate against the input at the sampling instant |
| pedestal_lsb | step of the top plate in the 10 ns after the sampling instant |
| inj_gain_pct | signal-dependent part of the pedestal as a gain error (converter c, 0 to 1 V) |
| droop_lsb | drift of the lifted, held plate, scaled to the 16-cycle hold |
| par_pct, sw_par_pct | top-plate parasitic in % of C_T from the settled b8 step, and the same less the 30 fF comparator stand-in |
| gain_err_pct | sw_par_pct + inj_gain_pct |
| step_err_pct | error of the b8 and b0 steps 15 ns after their edge, less the extrapolated hold drift |
| vref_droop_lsb | VREF at the decision instants after the lift and after the b0 step |
| vcm_err_mv, cal_diff_mv, cal_cm_v | VCM sample from plates at 0.25 V, and the plates after the calibration lift (converter b) |
| conv_cm_v, cm_diff_mv | common mode at the first decision of conversion 2, and the calibration's less it |
| track_dbc, track_se_dbc | harmonics 2 to 5 of the tracked pair, and 2 to 3 of one side |
| vgs_on_v, pair_max_v, mn4_vds_max_v | on-state VGS, largest terminal pair and MN4's drain-source in the bootstrap of converter c at 1.0 V |
| pwr_boot_uw, pwr_vcm_uw | power of one converter's two VIN switches at 2 MS/s, and of vcm_gen |
