# arnica-sar

arnica-sar is a 10-bit, 2 MS/s differential successive-approximation ADC for general-purpose
microcontrollers on IHP SG13G2: sg13_lv MOS only, one 1.2 V supply (1.08-1.32 V, -40 to 125 C),
a 1.0 V reference (2 V differential full scale, 1 LSB = 1.953 mV), a 5 uA bias current and a
32 MHz clock (16 cycles a conversion). Its double-tail comparator trims its own offset at every
power-up: the two precharge switches of the preamplifier are released at slightly different
times, one by a current-starved inverter on a fixed current, the other by one on a 6-bit current
DAC, and the logic finds the code by successive approximation (a majority of eight decisions a
bit) with the top plates shorted together at the common mode. No trim capacitance loads the
integrating nodes.

This is a first cut on transistors: every analog block exists as a hand-written SPICE subcircuit
and the converter calibrates and converts in ngspice with its logic in d_cosim. Nothing is drawn
yet; every figure below is from the schematic.

## Block diagram

```
 VINP -[sample_pair, boot]-+-- top P --+-[short_sw]-+   +----------- comp_core ----------------+
 VINN -[sample_pair, boot]-|-- top N --|------------+-->| tail_clk : CLK -> 2 inverters -> tail |
 VCM (vcm_gen) -[sample_pair]--+        |               | comp_dt  : preamp X/Y, latch, SR      |--> DEC
                        [cdac P]    [cdac N]            | prech_drv A : starved, fixed leg      |
 VREF -[ref_decap]-- bp_drv (bottom-plate drivers)      | prech_drv B : starved, trim_idac legs |
 IBIAS ------------------------------------------------>| trim_idac : base + 6 binary legs      |
 CLK ---------------------------------------------------+---------------------------------------+
        ^ SMP, CALS, SHRT, 36 bottom-plate lines, T[5:0]         | DEC
        +-------------- arnica_ctrl (rtl/arnica_ctrl.sv) <-------+
                        DOUT[9:0], DVALID, READY, TRIM_OUT[5:0]
```

| Port | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08-1.32 V) |
| VREF | in | 1.0 V |
| IBIAS | in | 5 uA into an NMOS diode in comp_core, the only bias |
| VINP, VINN | in | common mode 0.50 V +-0.05 V, 2 V differential full scale |
| CLK | in | 32 MHz, 50 % |
| RST_N | in | asynchronous assert, synchronous release; calibration follows each release |
| TRIM_OVR, TRIM_IN[5:0] | in | test: skip calibration and use TRIM_IN (27, the neutral code, gives the offset before calibration) |
| DOUT[9:0], DVALID | out | offset binary (code 512 just above 0 V), read where DVALID falls |
| READY, TRIM_OUT[5:0] | out | calibration done (55 clock falls after reset release), the code found |

## Results

Every figure is from the schematic (no layout is drawn yet) and from `signoff run
signoff/arnica.toml --seed 1`, the run that .ci/run makes, unless the row says otherwise. The
converter rows run the two mismatch samples of seed 1 at tt (signoff runs mismatch rows at the
typical corner); the comparator rows run nominal devices at the four locked corners: tt 1.2 V
27 C, ss_hot 1.08 V 125 C, ff_cold 1.32 V -40 C, ss_cold 1.08 V -40 C.

| Row | Limit | Figure | State |
|---|---|---|---|
| trim_range_neg / trim_range_pos | >= 24 mV each side, every corner | -25.7 / +27.0 mV at ff_cold (weakest); -32.3 / +33.9 mV at tt | met |
| trim_step | <= 1.5 mV, every corner | 1.33 mV tt, 1.07 ff_cold, **1.83 ss_hot, 1.65 ss_cold** | **not met** (signoff/pending) |
| decision_time | <= 8 ns at 1 mV about the trimmed threshold, codes 0 and 63, CM 0.70 and 0.80 V, every corner | 3.54 ns tt; worst 4.13 ns at ss_cold | met |
| decision_time_stretch | <= 4 ns (stretch) | 4.13 ns at ss_cold | missed at ss_cold (stretch, gates nothing) |
| cal_offset_typ / cal_offset | <= 1 LSB at tt / <= 2 LSB | 0.5 LSB in both samples (codes 511 at 0 V) | met |
| cal_seed | one sample >= 15 mV before calibration | comparator offsets +2.3 and +20.7 mV at the neutral code (offset bench, docs/seed-scan.md); converter before calibration +1.0 and +20.5 mV (codes 512, 522); calibrated codes 25 and 9 | met |
| cal_cycles | <= 64 clock cycles | 55 | met |
| function_typ / function | code error at 0 V and +-0.9 V <= 8 LSB at tt / <= 10 LSB | 5.7 LSB (sample 10001: 978 at +0.9 V, 45 at -0.9 V) and 6.7 LSB (sample 10002: 977, 44), against ideal 972.3 and 50.7 | met |
| power | <= 250 uW at tt, 2 MS/s, VDD + VREF + IBIAS | 97 uW (logic's kit-cell drivers apart: 0.33 uW) | met |
| model_agreement, sndr, sndr_stretch | model | none: the model is not built | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | logic bench and flow | none: not built (make test runs the logic's Icarus bench, lint and synthesis) | pending |

Tail lead before the earliest release: 2.16 ns (ff_cold) to 2.80 ns (ss_cold). Trim gain s x t0:
370 mV (ff_cold) to 676 mV (ss_hot); s and t0 at each corner are in docs/design-notes.md.
No feedback amplifier and no self-biased block is in the design, so no stability or start-up
row applies.

![Comparator offset against the trim code at the four corners (schematic, nominal devices; generated by tools/plot_trim.py from the trim tables of `signoff run signoff/arnica.toml --seed 1`)](docs/figures/trim.png)

## How the schematic is simulated

No ideal source, switch, delay or amplifier stands in or between the IP's blocks: every block is
kit MOS (sg13_lv), cap_cmim and rppd, and the logic's outputs reach the analog blocks through kit
inverters. The kit's MOS subcircuit computes source and drain areas from w and ng when none are
given, which every cell relies on. Top-plate wiring is an estimate (15 fF a side, marked in
cells/arnica_sar.spice). Benches drive the inputs through 500 ohm, VREF through 10 ohm, CLK
through a kit buffer, and load DEC with a kit cell. Mismatch follows the kit's models; comp_core
is the first instance of every deck, so the seed's draw of the comparator does not move when
another block changes.

The comparator's decisions move with the simulator's time step, so its benches run at a 50 ps
largest step and the converter's decks at 0.1 ns while CLK is high (from 2 ns before each rising
edge to 0.5 ns after the falling one). In the rest of the low half the converter's step may grow
to 0.5 ns: tools/ngstep.py runs those decks in ngspice's shared library, whose synchronisation
callback sets each step, since the command-line ngspice keeps one largest step for a whole run.
The converter's decks also keep ngspice's usual trtol of 7, which the logic's XSPICE parts would
otherwise lower to 1 for the whole circuit.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It judges
the rows of signoff/arnica.limits.toml (the locked specification) at the locked corners of
signoff/corners.toml; only its last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, the list of what is not met or not built yet,
each with its figure or reason. Today the run ends **SIGNOFF OPEN**: it is not signed off, and
what fails is the trim step at ss_hot and ss_cold and the rows of the parts not built yet. The
whole run took 20 to 22 minutes on 8 cores in clean clones (.ci/run, tests included). The run's fixed mismatch seed is in signoff/seed (chosen by
`make seed-scan`, recorded in docs/seed-scan.md).

## Use

    make adc-tt     # the main job: the whole converter on transistors at tt, two mismatch samples
    make test       # the project's tests: measurements, logic, co-simulation

Both need ngspice (with d_cosim), Verilator, Icarus, Yosys, the IHP kit under $PDK_ROOT, python3
with numpy, scipy, matplotlib and pytest, and `signoff` on PATH; .ci/run installs the Python
packages and runs the tests and `signoff run` on every configuration. Other targets: `make
signoff`, `make seed-scan`, `make trim-tt`, `make comp-tt`, `make offset-tt`.

## Files

| Path | What |
|---|---|
| cells/ | one analog block a file, hand-written SPICE; arnica_sar.spice wires them, comp_core first |
| rtl/arnica_ctrl.sv | the logic: reset, calibration, conversions; rtl/arnica_cosim.sv wraps it for d_cosim |
| benches/ | adc.sp (whole converter), samp.sp (sampling network), arnica_ctrl.inc (the logic in ngspice through kit cells), comp_fixture.inc |
| tools/ | comp_bench.py (trim, comp, offset benches), adc_bench.py (adc bench), ngrun.py and ngstep.py (running ngspice), meas.py (measurements), seed_scan.py, build_cosim.sh |
| tests/ | measurement and logic tests; tests/cases/ holds inputs the project wrote |
| signoff/ | the locked rows and corners, the configuration, the seed, the open list |
| docs/ | design-notes.md (failures met, their causes and fixes; trim s and t0 a corner), design-review.md (the review findings and what shows each), seed-scan.md |
