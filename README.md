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
 VINP -[sample_sw, boot]---+-- top P --+-[short_sw]-+   +----------- comp_core ----------------+
 VINN -[sample_sw, boot]---|-- top N --|------------+-->| tail_clk : CLK -> 2 inverters -> tail |
 VCM (vcm_gen) -[sample_sw x2]-+        |               | comp_dt  : preamp X/Y, latch, SR      |--> DEC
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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It judges
the rows of signoff/arnica.limits.toml (the locked specification) at the locked corners of
signoff/corners.toml; only its last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, the list of what is not met or not built yet,
each with its figure or reason. The run's fixed mismatch seed is in signoff/seed (chosen by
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
| tools/ | comp_bench.py (trim, comp, offset benches), adc_post.py, meas.py (measurements), seed_scan.py, build_cosim.sh |
| tests/ | measurement and logic tests; tests/cases/ holds inputs the project wrote |
| signoff/ | the locked rows and corners, the configuration, the seed, the open list |
| docs/ | design-notes.md (failures met, their causes and fixes; trim s and t0 a corner), design-review.md (the review findings and what shows each), seed-scan.md |
