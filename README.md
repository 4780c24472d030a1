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

Every analog block is a hand-written SPICE subcircuit, and the converter calibrates and converts
in ngspice with its logic in d_cosim. The comparator core (comp_core) is drawn
(layout/comp_core.py) and passes the kit's DRC and LVS; every bench of comp_core and of the
converter runs on its extraction. The other blocks are not drawn.

## Block diagram

```
 VINP -[sample_pair, boot]-+-- top P --+-[short_sw]-+   +----------- comp_core ----------------+
 VINN -[sample_pair, boot]-|-- top N --|------------+-->| tail_clk : CLK -> 2 inverters -> tail |
 VCM (vcm_gen) -[sample_pair]--+        |               | comp_dt  : preamp X/Y, latch, SR      |--> DEC
                        [cdac P]    [cdac N]            | prech_drv A : starved, fixed code 27  |
 VREF -[ref_decap]-- bp_drv (bottom-plate drivers)      | prech_drv B : starved, trim_idac legs |
 IBIAS ------------------------------------------------>| trim_idac x2 : base + 6 binary legs   |
 CLK ---------------------------------------------------+---------------------------------------+
        ^ SMP, CALS, SHRT, 36 bottom-plate lines, T[5:0]         | DEC
        +-------------- arnica_ctrl (rtl/arnica_ctrl.sv) <-------+
                        DOUT[9:0], DVALID, READY, TRIM_OUT[5:0]
```

| Port | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08-1.32 V) |
| VREF | in | 1.0 V; VCM follows VREF/2 during its ramp, so RST_N may be released as soon as VREF is up (powerup bench: 40 ns after a 100 ns ramp) |
| IBIAS | in | 5 uA into an NMOS diode in comp_core, the only bias |
| VINP, VINN | in | common mode 0.50 V +-0.05 V, 2 V differential full scale |
| CLK | in | 32 MHz, 50 % |
| RST_N | in | asynchronous assert, synchronous release; calibration follows each release. After the clock starts, hold RST_N low for at least 20 CLK cycles, so that the comparator's clocked bias settles |
| TRIM_OVR, TRIM_IN[5:0] | in | test: skip calibration and use TRIM_IN (27, the neutral code, gives the offset before calibration) |
| DOUT[9:0], DVALID | out | offset binary (code 512 just above 0 V), read where DVALID falls |
| READY, TRIM_OUT[5:0] | out | calibration done (55 clock falls after reset release), the code found |

## Results

@@RESULTS@@

## How the circuit is simulated

No ideal source, switch, delay or amplifier stands in or between the IP's blocks: every block is
kit MOS (sg13_lv), cap_cmim and rppd, and the logic's outputs reach the analog blocks through kit
inverters. The kit's MOS subcircuit computes source and drain areas from w and ng when none are
given. Top-plate wiring is an estimate (15 fF a side, marked in cells/arnica_sar.spice). Benches
drive the inputs through 500 ohm, VREF through 10 ohm, CLK through a kit buffer, and load DEC with
a kit cell. Mismatch follows the kit's models; comp_core is the first instance of every deck, so
the seed's draw of the comparator does not move when another block changes.

comp_core comes from its layout: `make layout` runs layout/comp_core.py (KLayout Python placing
the kit's PCells, wired with explicit shapes) into build/gds/comp_core.gds, extracts it with
Magic through `signoff extract` (capacitance only), and merges the parallel fingers that Magic
extracts one by one back into multi-finger devices (tools/merge_fingers.py), so that a bench
evaluates about 200 transistors for the core, as the schematic has. signoff checks that this
netlist matches the schematic and keeps Magic's capacitance.

The comparator's decisions move with the simulator's time step, so its benches hold the step to
50 ps from 0.5 ns before each CLK rise to 12 ns after it, and the converter's decks to 0.1 ns
while CLK is high (from 2 ns before each rising edge to 0.5 ns after the falling one). Elsewhere
the step may grow to 0.5 ns: tools/ngstep.py runs those decks in ngspice's shared library, whose
synchronisation callback sets each step. The converter's decks keep ngspice's usual trtol of 7,
which the logic's XSPICE parts would otherwise lower to 1, and put 1 Tohm from every node to
ground (rshunt), without which the operating point with floating top plates failed at ss_cold.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It judges
the rows of signoff/arnica.limits.toml (the converter) and signoff/comp_core.limits.toml (the
drawn core), both locked, at the locked corners of signoff/corners.toml, through
signoff/arnica.toml and signoff/comp_core.toml. Only its last line **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is
not met or not built yet, each with its figure or reason.

@@SIGNOFF@@

## Use

    make adc-tt     # the main job: the whole converter on transistors at tt, two mismatch samples
    make test       # the project's tests: measurements, logic, co-simulation, layout

Both install the pinned Python packages first where one is missing (`make setup`, from
requirements.txt), and `make adc-tt` builds the logic for d_cosim and the drawn core. They need
ngspice (with d_cosim), Verilator, Icarus, Yosys, KLayout's Python module ($PYTHON_EXE), Magic and
netgen (through signoff), the IHP kit under $PDK_ROOT, and `signoff` on PATH. .ci/run runs the
tests and then `signoff run` on every configuration in signoff/.

| Target | What |
|---|---|
| make layout | build/gds/comp_core.gds and its merged extraction build/pex/comp_core.spice |
| make layout-rules | LU.b and the wide-metal spacing rules on the GDS (layout/rules.py) |
| make signoff | signoff run on every configuration, with the fixed seed of signoff/seed |
| make trim-tt, comp-tt, offset-tt | one comparator bench at tt |
| make seed-scan | choose the run seed anew after a change of the netlist's devices |
| make offset-stats | comparator offset over 200 mismatch samples at tt (outside CI; docs/offset-stats.md) |
| make crossings | the short benches at the crossings of the ranges (outside CI; docs/crossings.md) |

## Files

| Path | What |
|---|---|
| cells/ | one analog block a file, hand-written SPICE; arnica_sar.spice wires them, comp_core first |
| layout/ | comp_core.py (the top), comp_dt.py, prech.py, trim_array.py, devices.py and prims.py (placing PCells and wires), rules.py (LU.b and wide-metal spacing), plot.py (the layout figure) |
| rtl/arnica_ctrl.sv | the logic: reset, calibration, conversions; rtl/arnica_cosim.sv wraps it for d_cosim |
| benches/ | adc.sp and adc_pre.sp (whole converter), samp.sp (sampling network), powerup.sp (VCM from a VREF ramp), arnica_ctrl.inc (the logic in ngspice through kit cells), comp_fixture.inc |
| tools/ | comp_bench.py (trim, comp, offset benches), adc_bench.py, noise_bench.py (.noise estimates), ngrun.py and ngstep.py (running ngspice), meas.py (measurements), merge_fingers.py, seed_scan.py, offset_stats.py, crossings.toml, plot_trim.py, build_cosim.sh |
| tests/ | measurement, logic, layout and extraction tests; tests/cases/ holds inputs the project wrote, tests/faults/ the planted faults |
| signoff/ | the locked rows and corners, the two configurations, the seed, the open list |
| doc/design_review.rst | the review table: each finding, its failing case, fix, cover and state |
| docs/ | design-notes.md (failures met, their causes and fixes; trim s and t0 a corner), offset-stats.md, crossings.md, seed-scan.md, figures/ |
