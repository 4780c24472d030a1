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

The datasheet, [docs/datasheet.md](docs/datasheet.md), is the reference manual: pins, operating
conditions, timing, and every figure with its corner, its source and its run.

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
| VREF | in | 1.0 V; VCM follows VREF/2 during its ramp, so RST_N may be released 40 ns after VREF is up (powerup bench, after a 100 ns ramp), once VDD and IBIAS have been up for 7 us (wake bench) |
| IBIAS | in | 5 uA into an NMOS diode in comp_core, the only bias |
| VINP, VINN | in | common mode 0.50 V +-0.05 V, 2 V differential full scale |
| CLK | in | 32 MHz, 50 % |
## Results

The "extracted core" column comes from the clean-clone run of .ci/run at commit 4da8199 (seed 2),
with comp_core simulated from its extracted layout and the other blocks from their schematics.
The "schematic" column comes from `signoff sim signoff/arnica.toml trim --corner
tt,ss_hot,ff_cold,ss_cold --schematic` (and the same with `comp`) on the same circuit. The
converter was not run on the schematic of this circuit. The model's figures come from the model in
Icarus on the block runs of that corner and sample, in the same run. Converter and model rows run
both mismatch samples at the corners that each row names. Comparator rows run nominal devices at
tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C) and ss_cold (1.08 V, -40 C),
and the rows of the project at 1.32 V and -40 C run tt and ss (wcs) there.

| Row | Limit | Extracted core | Schematic | State |
|---|---|---|---|---|
| trim_range_neg | >= 24 mV, every corner | 27.8 / 32.9 / 29.3 / 33.0 mV (tt / ss_hot / ff_cold / ss_cold) | 30.7 / 34.9 / 33.2 / 34.7 mV | met |
| trim_range_pos | >= 24 mV, every corner | 26.9 / 27.4 / 30.1 / 28.1 mV | 32.0 / 36.7 / 34.4 / 35.6 mV | met |
| trim_step | <= 1.5 mV, every corner | 1.07 / 1.20 / 1.20 / 1.20 mV, monotonic | 1.20 / 1.45 / 1.33 / 1.45 mV, monotonic | met |
| trim_range_neg_cold_high (project) | >= 24 mV at 1.32 V, -40 C, tt and ss | 26.7 / 26.2 mV (tt / ss) | 30.0 / 29.1 mV | met |
| trim_range_pos_cold_high (project) | >= 24 mV at 1.32 V, -40 C, tt and ss | 26.9 / 25.5 mV | 31.0 / 30.1 mV | met |
| trim_step_cold_high (project) | <= 1.5 mV at 1.32 V, -40 C, tt and ss | 1.07 / 0.95 mV, monotonic | 1.20 / 1.20 mV, monotonic | met |
| decision_time | <= 8 ns, codes 0 and 63, CM 0.70 and 0.80 V, every corner | 6.25 / 7.19 / 6.24 / 8.26 ns | 4.81 / 5.30 / 5.08 / 5.97 ns | **not met** (extracted, ss_cold) |
| decision_time_stretch | <= 4 ns (stretch) | as above | as above | missed (stretch, gates nothing) |
| cal_offset_typ | <= 1 LSB at tt | 0.5 LSB in both samples | | met |
| cal_offset | <= 2 LSB, every corner | 0.5 LSB in all 8 runs, each calibrated at its corner | | met |
| cal_seed | one sample >= 15 mV before calibration | -20.5 mV (sample 20001) | | met |
| cal_cycles | <= 64 clock cycles, every corner | 55 | | met |
| function_typ | code error at 0 V and +-0.9 V <= 8 LSB at tt | 6.7 LSB in both samples | | met |
| function | <= 10 LSB, every corner | 7.7 LSB at ff_cold | | met |
| power | <= 250 uW at tt, 2 MS/s, VDD + VREF + IBIAS | 230.8 and 230.8 uW | | met |
| model_agreement | model against transistors <= 1 LSB, every corner | 1-2 LSB, 2 in 6 of 8 runs | | **not met** |
| sndr | model >= 57 dB, 0.99 MHz at -1 dBFS, every corner | 58.0-59.5 dB, worst at ss_hot | | met |
| sndr_stretch | model >= 59 dB (stretch) | 58.0 dB (3 of 8 runs under 59) | | missed (stretch, gates nothing) |
| logic_bench | failed checks of the logic's bench = 0 | 0 | | met |
| logic_reset | unknown outputs after reset = 0 | 0 | | met |
| flow_setup, flow_hold | slack >= 0 ns, slow and fast corners, 5 % derate | 1.964 / 0.120 ns | | met |
| flow_route | router violations = 0 | 0 | | met |
| noise_jitter (project) | <= 0.35 mV rms, estimate | 0.217 / 0.272 / 0.209 / 0.276 mV | | met |
| noise_total (project) | <= 0.5 mV rms, estimate | 0.434 / 0.559 / 0.373 / 0.426 mV | | **not met** (extracted, ss_hot) |
| vcm_settle (project) | VCM within 50 mV of VREF/2 by the earliest RST_N release | 0 us at every corner | | met |
| cal_common_mode (project) | 0.70-0.80 V during the first calibration | 0.732-0.744 V | | met |

The trim DAC is drawn from one unit cell (design notes 47-50): every unit of every leg, of the base
leg and H holds its unit finger, its cascode, its reset and its own cascode gate switch, with its
own segment of the leg node's strap and of the gate's. Each leg node and each gate net therefore
carries the capacitance of 2^k cells, both paths share one cascode bias, and the drawn trim is
monotonic at every corner with an offset that depends on its code alone. The starving current's
ratio resistor RG has a second rppd resistor from VDD (RX) on its top, so that the current hardly
follows VDD and rises faster with temperature (design notes 53): the trim then meets its rows at
every crossing of 1.08 and 1.32 V with -40 and 125 C for tt, ss and ff (docs/crossings.md), with
the weakest reach 25.5 mV (ss, 1.32 V, -40 C) and the largest step 1.45 mV (ff, 125 C). The
release at code 0 (t0) comes 0.8 / 1.0 / 0.6 / 1.5 ns later on the extracted core than on the
schematic (4.83 / 5.41 / 5.06 / 6.79 ns against 4.07 / 4.45 / 4.43 / 5.31 ns), since the
schematic's starved node lacks the 42 fF of wiring that its explicit capacitor gave up and its
cells carry no wiring. The offset at the neutral code with nominal devices is -1.4 / -4.0 / -0.3 /
-3.9 mV on the extracted core, against 0.0 on the schematic. The noise rows are .noise estimates (design notes, cells and
testbenches): the preamp's and latch's noise over the integration and the skew noise of both
precharge paths, times the trim gain.

`make layout` prints the trim DAC's capacitance budgets from the extraction (tools/trim_budget.py).
In the same run, on both paths alike:

| Budget | Limit | Drawn |
|---|---|---|
| leg, base and H nodes, wiring a unit | <= 1.5 fF | 0.45-0.51 fF |
| leg and H nodes, beyond 2^k cell shares of the base's | <= 0.5 fF | -0.03 to 0.06 fF |
| spread of the wiring a unit over N0..N5, NH and NB | <= 0.25 fF | 0.06 fF |
| cascode gate nets, beyond 2^k cell shares of the base's | <= 0.5 fF | -0.06 to 0.14 fF |
| spread of the gate nets' wiring a unit (2.62-2.76 fF) | <= 0.25 fF | 0.15 fF |
| path A against B, every leg, base and H node | <= 7 fF | 0.000 fF |
| path A against B on D (42.2 and 42.7 fF) | <= 2 fF | 0.48 fF |
| starved node, XCS (2.95/2.95 um) and wiring, against the 150.3 fF it was sized for | | 149.0 and 149.5 fF |
| core area | aim 23,470 um2 | 22,860 um2 |

Drawn core (signoff/comp_core.toml and `make layout-rules` in the same run): DRC 0 errors in the
kit's KLayout deck, LVS match, 22,860 um2, LU.b and wide-metal spacing met. Its one row,
decision_time, is missed at ss_cold as in the converter's configuration.

![comp_core as drawn (generated by layout/plot.py from build/gds/comp_core.gds)](docs/figures/comp_core_layout.png)

## Model

model/arnica_sar_model.sv is a real-number SystemVerilog model of the converter around the real
rtl/arnica_ctrl.sv, run in Icarus (iverilog -g2012). It samples the input through the tracking law
of the sample's switches (gain, offset, second- and third-order terms, hold drift against input),
sums the bottom plates' steps with each half's weight on its own side, and decides with the
comparator's offset at the trim code (with the calibration unit's own offsets while the plates
are shorted) plus Gaussian noise and kT/C. Its inputs come from block runs at the same corner and
sample, inside the bench that uses them:

| Input | Block run |
|---|---|
| offset against trim code | comp_core, thresholds tracked at codes 27, 0, 32 and 63 and with the calibration unit, then at the end code of the model's calibration (adc bench), or the noise bench's three codes about the neutral one (model bench) |
| comparator noise | noise bench, preamp and latch and release jitter, root-sum-square (.noise estimates) |
| DAC weights | the converter's analog blocks with the clock stopped, each bottom-plate half stepped in turn |
| tracking | the same run, DC inputs at 0, +-0.45 and +-0.9 V sampled and read at the first and last decisions |

The adc bench runs the model without noise, as ngspice's transient has none, and prints
adc.model_err_lsb. The model bench prints model.sndr_db of a 4096-point coherent record (2027
cycles, 0.98975 MHz, -1 dBFS). `make model-ramp` and `make model-spectrum` run the longer records
at tt: the ramp (64 conversions a code, with noise)
gives DNL within 0.21 / 0.23 LSB and INL within 0.23 / 0.19 LSB, and the 16384-point spectrum
59.1 / 59.0 dB SNDR and 85.1 / 84.0 dB SFDR (samples 20001 / 20002, on commit 4da8199).

![Model output spectrum (generated by tools/figures.py from `make model-spectrum` on commit 4da8199)](docs/figures/model_spectrum.png)

## Logic

The logic's self-checking bench (benches/logic_tb.sv) runs arnica_ctrl inside the model in Icarus
and checks every output at every falling edge against the sequence, through calibrations with
offsets of either sign and at the trim's ends, the tie and centring rules, TRIM_OVR, resets during
calibration and conversion, inputs beyond full scale, all 1024 codes and every bottom-plate bit.
benches/logic_reset_tb.sv fails on any unknown output after reset. Both run in the logic bench
(tools/logic_bench.py, `make logic`): 0 failed checks and 0 unknown outputs.

flow/flow.py (`make flow`) takes arnica_ctrl through the kit's stock OpenROAD flow at 32 MHz, with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners repaired and timed together under a 5 %
derate: worst setup slack 1.964 ns, worst hold slack 0.120 ns, no router violation. The routed
logic takes 9,566 um2 of standard cells (95 flip-flops). At 32 MHz and tt it draws 274 uW, apart
from the converter's 230.8 uW, with every pin's activity from a simulation of the routed netlist
through calibration and 32 conversions (OpenSTA with the routed parasitics and the kit's Liberty
as shipped), most of it clocking. The Liberty gives each flip-flop's clock pin six
state-dependent internal power tables and a general one, which OpenSTA adds on top, about 1 uW a
flip-flop; without the general tables the figure is 177 uW. At the fast corner with OpenSTA's
default activity the flow reports 538 uW.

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

Today the run ends **SIGNOFF OPEN** on both configurations: it is not signed off. What fails is
listed in signoff/pending: the decision time at ss_cold on the extracted core (in both
configurations), the model's agreement with the transistors at +-0.9 V, and the total comparator
noise estimate at ss_hot. The four planted faults are caught: an input-pair finger drawn on INN
(lvs of comp_core), vcm_gen's upper MOS capacitor with gate and channel swapped (vcm_settle), the
A half of the CDAC's bit 7 typed with a bit-6 half's geometry (the model's sndr), and a tie rule
that clears the bit on four ones of eight (logic_bench).

The clean-clone run of .ci/run at commit 3eb3020 (empty HOME; tests beside the layout's build,
then both configurations side by side) passed in 16.5 minutes and 110.7 CPU-minutes on 8 cores
(`time`), within the aim of 30 minutes and 200 CPU-minutes, and the one at commit a9a3d4e (its
documents) in 16.0 minutes and 107.5 CPU-minutes with the same figures. Each run of a bench in the
first, as the shared cores let it run:

| Bench | Runs | Minutes a run |
|---|---|---|
| trim (arnica) | 4 corners | 6.3-7.3 |
| adc (arnica) | 4 corners x 2 samples: two converter decks and the model's block runs side by side | 3.2-4.9 |
| comp (arnica) | 4 corners | 1.4-1.6 |
| comp (comp_core) | 4 corners | 1.4-1.6 |
| model (arnica) | 4 corners x 2 samples, and 8 more under the planted CDAC fault | 0.6-0.8 |
| noise (arnica) | 4 corners | 0.5-0.6 |
| flow (arnica) | one run, both flow corners | 1.1 |
| make test | 282 tests | under 1 |

The planted faults run after the rows, and took 2.4 minutes in the converter's configuration.
The comparator benches run about three times faster on this drawing than on the first, whose leg
nodes settled over many cycles; the comp bench also settles for 14 cycles a case instead of 40,
which moved its thresholds by at most 0.13 mV and its decision times by at most 0.01 ns at tt
(design notes 52).

The run's fixed mismatch seed is in signoff/seed, chosen by `make seed-scan` on the extracted
core of this drawing (docs/seed-scan.md): seed 2, whose samples read -19.3 and -8.4 mV at the
neutral code.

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
| make layout | build/gds/comp_core.gds and its merged extraction build/pex/comp_core.spice, then the trim DAC's capacitance budgets printed from it |
| make layout-rules | LU.b and the wide-metal spacing rules on the GDS (layout/rules.py) |
| make signoff | signoff run on every configuration side by side (tools/signoff_all.sh), with the fixed seed of signoff/seed |
| make trim-tt, comp-tt, offset-tt | one comparator bench at tt |
| make logic | the logic's Icarus benches around the converter's model (tools/logic_bench.py) |
| make flow | arnica_ctrl through the kit's stock OpenROAD flow into build/flow (flow/flow.py) |
| make model-ramp, model-spectrum | the model's ramp (INL, DNL) and a 16384-point spectrum at tt (outside CI) |
| make tdec-sweep | the decision time at eight trim codes at tt (outside CI) |
| make wake | comp_core's threshold after VDD and IBIAS rise from zero, at the four corners (outside CI) |
| make figures | the datasheet's figures from a sign-off run folder (tools/figures.py) |
| make seed-scan | choose the run seed anew after a change of the netlist's devices |
| make offset-stats | comparator offset over 200 mismatch samples at tt (outside CI; docs/offset-stats.md) |
| make crossings | the short benches at the crossings of the ranges (outside CI; docs/crossings.md) |

## Files

| Path | What |
|---|---|
| cells/ | one analog block a file, hand-written SPICE; arnica_sar.spice wires them, comp_core first |
| layout/ | comp_core.py (the top), comp_dt.py, prech.py, trim_array.py, devices.py and prims.py (placing PCells and wires), rules.py (LU.b and wide-metal spacing), plot.py (the layout figure) |
| rtl/arnica_ctrl.sv | the logic: reset, calibration, conversions; rtl/arnica_cosim.sv wraps it for d_cosim |
| model/ | arnica_sar_model.sv, the converter's real-number model around the logic, and tb_stream.sv, which calibrates it and converts one input a conversion |
| flow/ | flow.py, config.mk, arnica_ctrl.sdc and the Tcl it sources: the logic through the kit's stock ORFS flow |
| benches/ | adc.sp and adc_pre.sp (whole converter), samp.sp (sampling network), powerup.sp (VCM from a VREF ramp), arnica_ctrl.inc (the logic in ngspice through kit cells), comp_fixture.inc and wake_fixture.inc, logic_tb.sv and logic_reset_tb.sv (the logic inside the converter's model, Icarus) |
| tools/ | comp_bench.py (trim, comp, offset, sweep and wake benches), adc_bench.py, model_bench.py and model_inputs.py (the model and its block runs), spectrum.py (SNDR, INL, DNL), noise_bench.py (.noise estimates), logic_bench.py (the logic's Icarus benches), ngrun.py and ngstep.py (running ngspice), meas.py (measurements), figures.py (the datasheet's figures), merge_fingers.py, trim_budget.py (the trim DAC's capacitance budgets from the extraction), signoff_all.sh, seed_scan.py, offset_stats.py, crossings.toml, long.toml, sweep.toml, wake.toml, build_cosim.sh |
| tests/ | measurement, logic, layout and extraction tests; tests/cases/ holds inputs the project wrote, tests/faults/ the planted faults |
| signoff/ | the locked rows and corners, the two configurations, the seed, the open list |
| doc/design_review.rst | the review table: each finding, its failing case, fix, cover and state |
| docs/ | datasheet.md (the reference manual), design-notes.md (failures met, their causes and fixes; trim s and t0 a corner), offset-stats.md, crossings.md, seed-scan.md, figures/ |
