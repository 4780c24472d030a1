# arnica-sar datasheet

arnica-sar is a 10-bit, 2 MS/s differential successive-approximation ADC for general-purpose
microcontrollers on IHP SG13G2. It is built from sg13_lv MOS, MIM capacitors and rppd resistors of
the kit, runs from one 1.2 V supply and a 1.0 V reference, and its comparator trims its own offset
after every reset.

## Design

The differential input is sampled onto the top plates of two binary capacitive DACs by
bootstrapped NMOS gates. Each array holds 512 unit capacitors of 5.97 fF (C_T = 3.06 pF a side),
and every bit is split into two equal halves, A and B. Bottom-plate drivers on VREF switch each
half between VREF and VSS. While the input is tracked, the A halves sit at VREF and the B halves at
VSS, except the A halves of bit 8, which sit at VSS. After the sampling instant both A halves of
bit 8 rise to VREF, which lifts both top plates by VREF/4 and puts the comparator's common mode near
0.75 V. Each decision then lowers the A half of the next bit on the higher side and raises its B
half on the lower side, so the difference moves by the bit's weight while the common mode stays.
Ten decisions give the code. With a 2 V differential full scale, 1 LSB is 1.953 mV.

| Block | Function |
|---|---|
| sample_pair | bootstrapped sampling gates, one pair for VIN (SMP) and one for VCM (CALS) |
| short_sw | CMOS gate that shorts the two top plates during calibration (SHRT) |
| cdac | binary array of one side, each bit in two halves, one dummy unit |
| bp_drv | bottom-plate drivers, first stage on VDD, last stage on VREF |
| vcm_gen | VCM = VREF/2 for the calibration, a compensated rppd divider with 210 pF of decoupling |
| ref_decap | 5.1 pF of on-chip decoupling on VREF |
| comp_core | double-tail comparator with the time-domain trim, the only block that is drawn |
| arnica_ctrl | the logic, with the reset synchroniser and the calibration and conversion sequencer |

### Comparator and trim

comp_core is a double-tail dynamic comparator with an SR latch on its output. Its first stage
integrates the input on two nodes, X and Y, which are precharged to VDD by PMOS switches of their
own. The two switches are released at slightly different times after each CLK rise, and the skew
between the releases appears at the input as an offset. Each release comes from a current-starved
inverter whose node is discharged by a current DAC of unit legs. Path A runs at the fixed neutral
code 27, path B at the trim code T[5:0]. A higher code gives path B more current, releases X
earlier and makes DEC = 1 more likely. The starving current is a weak-inversion current ratio over
an rppd resistor (RG), whose top a second rppd resistor from VDD (RX) lifts by a current that
rises with VDD and hardly with temperature. The starving current then stays within 3 % from 1.2 to
1.32 V and rises about 1.7 times from -40 to 125 C, so that the release skew grows with the
latch's integration time at a high supply and the trim gain follows the input pair's I/gm over
temperature. No trim capacitance loads X or Y.

Each current DAC is drawn from one unit cell. A cell holds a unit finger of 0.15/5 um, its
cascode, its reset and its own cascode gate switch, with its own segments of the leg node's strap
and of the cascode gate's, so that a leg of 2^k units carries exactly 2^k cells' capacitance on
both nets. The base leg is 210 such cells with the switch on and the reset off. Both paths take
their cascode bias from one node, so that the gate charge that a code change draws from it delays
both releases alike.

### Calibration

The comparator is calibrated after every release of RST_N. Both top plates are first charged to
VCM = VREF/2 and shorted together, then lifted by VREF/4 as in a conversion, so that the
comparator sees no differential input at its usual common mode. The logic then finds the trim code
by successive approximation, most significant bit first, from eight decisions a bit. Five or more
ones out of eight mean that the code under trial is too high, and the bit is cleared. Four ones or
fewer, a tie included, leave it set. While the calibration decides, path A adds one unit cell (H),
which shifts the comparator's threshold by about one trim step (0.97 to 1.11 steps on the drawn
core), so the residual stays one-sided and within one step, about 1 mV. The code found drives path B in every conversion
until the next reset and is shown on TRIM_OUT[5:0]. The code does not follow temperature or
supply, so the offset limits hold at the conditions of the calibration, and the converter must be
reset to recalibrate after the temperature has moved. Calibrated at 27 C and then run at 125 C
with its code held, a part's comparator threshold moves by 1.1 to 3.1 mV (0.5 to 1.6 LSB), which
takes up most of the 2 LSB limit. These figures are those of the two mismatch samples of seed 2
at the codes about their zero offset (51 and 52, and 35 and 36) on the extracted comp_core, from
`signoff sim tools/drift.toml trim --corner tt --samples 2 --seed 2` on commit 4da8199. The
converter was not run with its code held across temperature.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply and ground |
| VREF | input | 1.0 V reference, between which and VSS the bottom plates swing |
| IBIAS | input | 5 uA bias current into an NMOS diode in comp_core, the only bias of the IP |
| VINP, VINN | input | differential analog input |
| CLK | input | 32 MHz clock, 50 % duty cycle |
| RST_N | input | reset, active low, asserted asynchronously and released synchronously, each release followed by a calibration |
| TRIM_OVR | input | test input that skips the calibration and takes the trim code from TRIM_IN (static, changed only while RST_N is low) |
| TRIM_IN[5:0] | input | trim code used while TRIM_OVR = 1 |
| DOUT[9:0] | output | conversion result, offset binary |
| DVALID | output | high for one CLK cycle when DOUT takes a new result |
| READY | output | calibration done, conversions running |
| TRIM_OUT[5:0] | output | trim code in use |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Condition |
|---|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V | |
| Temperature | -40 | 27 | 125 | C | |
| Reference VREF | | 1.0 | | V | driven through 10 ohm in the testbenches |
| Bias current IBIAS | | 5 | | uA | sunk by the IP |
| Input common mode | 0.45 | 0.50 | 0.55 | V | driven through 500 ohm in the testbenches |
| Differential input range | -1.0 | | 1.0 | V | 2 V differential full scale |
| Clock frequency | | 32 | | MHz | 16 cycles a conversion, 2 MS/s |
| Clock duty cycle | | 50 | | % | |
| End of the VREF ramp to RST_N release | 40 | | | ns | 100 ns VREF ramp, during which VCM follows VREF/2 |
| VDD and IBIAS up to the release of RST_N | 7 | | | us | the trim DAC's bias settles (wake bench: 3.9 to 5.3 us to 0.1 LSB, so 7 us leaves 1.7 us, 32 %, over the slowest corner) |
| RST_N low after the clock starts | 20 | | | CLK cycles | with VDD and IBIAS up and settled, lets the comparator's clocked bias settle |

The sign-off corners are tt (typical process, 1.20 V, 27 C), ss_hot (slow, 1.08 V, 125 C),
ff_cold (fast, 1.32 V, -40 C) and ss_cold (slow, 1.08 V, -40 C). The passives are slow (wcs) at the
slow corners and fast (bcs) at ff_cold. VREF and IBIAS keep their typical values at every corner.

## Timing

Every register of the logic is clocked on the falling edge of CLK. The comparator evaluates while
CLK is high and holds DEC through the low half, in which the bottom plates settle.

### Reset and calibration

RST_N low clears a two-flop reset synchroniser at once, and through it every register of the
logic. In reset SMP, CALS and SHRT are low, the bottom plates are in the sample state, and DOUT,
DVALID, READY and TRIM_OUT are 0. The release of RST_N passes the synchroniser on two falling edges,
and the calibration starts at the third. In the table, edges are counted from the rise of RST_N.

| Falling edge | Action |
|---|---|
| 1, 2 | reset synchroniser, outputs as in reset |
| 3 | CALS = 1 and SHRT = 1, VCM sampled onto both top plates for three cycles |
| 6 | CALS = 0, the plates stay shorted |
| 7 | lift (the A halves of bit 8 rise to VREF on both sides) and trial code 100000 |
| 8 to 55 | 48 decisions, eight a bit from T5 to T0, where the eighth decision of a bit resolves it and sets the next bit's trial at the same edge |
| 55 | READY = 1, TRIM_OUT = code found, SHRT = 0, lift removed and SMP = 1, which starts phase 0 of the first conversion |

READY therefore rises at the 55th falling edge after RST_N rises, and the first DVALID follows 16
cycles later, at the 71st.

### Conversion

A conversion takes 16 CLK cycles. Each phase starts at a falling edge.

| Phase | SMP | Action |
|---|---|---|
| 0 to 4 | 1 | tracking for five cycles, bottom plates in the sample state |
| 5 | 0 | the falling edge that starts phase 5 is the sampling instant |
| 6 | 0 | lift (the A halves of bit 8 rise to VREF on both sides), D9 |
| 7 to 15 | 0 | D8 to D0, one a phase |
| end of 15 | 1 | D0 taken, DOUT = D9..D0 and DVALID = 1 for one cycle, phase 0 of the next conversion |

A decision is evaluated while CLK is high and taken at the falling edge that ends its phase.
Decision Dj (j = 9 to 1) switches the halves of bit j-1, and D0 switches nothing. DOUT and DVALID
change at the same falling edge, eleven cycles after the sampling instant. DVALID is high for one
cycle and DOUT holds its value for the next 16, so DOUT is read where DVALID falls. DOUT is offset
binary. Code 512 is the first code above 0 V, and 0 V lies midway between codes 511 and 512.

### Trim override

With TRIM_OVR = 1 at the third falling edge after RST_N rises, no calibration takes place. READY
rises at that edge, TRIM_OUT takes TRIM_IN, and conversions start at once. While TRIM_OVR stays 1
the trim code follows TRIM_IN at every falling edge. TRIM_IN = 27, the neutral code, gives the
converter's offset before calibration.

## Results

Unless a table names another run, every figure below comes from the clean-clone sign-off run at
commit 4da8199, seed 2 (.ci/run in a fresh clone). In that run comp_core is simulated from its
extracted layout (Magic, capacitance only), and every other block from its schematic. The
comparator benches use nominal devices. The converter benches use the two mismatch samples of the
seed, 20001 and 20002.

### Summary

| Row | Limit | Figure | Where | Source | State |
|---|---|---|---|---|---|
| trim_range_neg | at least 24 mV | 27.81 mV | tt | extracted comp_core | met |
| trim_range_pos | at least 24 mV | 26.86 mV | tt | extracted comp_core | met |
| trim_step | at most 1.5 mV | 1.20 mV | ss_hot, ff_cold, ss_cold | extracted comp_core | met |
| trim_range_neg_cold_high (project) | at least 24 mV | 26.16 mV | ss, 1.32 V, -40 C | extracted comp_core | met |
| trim_range_pos_cold_high (project) | at least 24 mV | 25.47 mV | ss, 1.32 V, -40 C | extracted comp_core | met |
| trim_step_cold_high (project) | at most 1.5 mV | 1.07 mV | tt, 1.32 V, -40 C | extracted comp_core | met |
| decision_time | at most 8 ns | 8.26 ns | ss_cold | extracted comp_core | **not met** |
| decision_time_stretch | at most 4 ns | 8.26 ns | ss_cold | extracted comp_core | not met (stretch goal) |
| cal_offset_typ | at most 1 LSB | 0.5 LSB | tt, both samples | converter | met |
| cal_offset | at most 2 LSB | 0.5 LSB | every corner and sample, calibrated at that corner | converter | met |
| cal_seed | one sample at least 15 mV before calibration | -20.5 mV | tt, sample 20001 | converter | met |
| cal_cycles | at most 64 cycles | 55 cycles | every corner and sample | converter | met |
| function_typ | at most 8 LSB | 6.7 LSB | tt, both samples | converter | met |
| function | at most 10 LSB | 7.7 LSB | ff_cold, both samples | converter | met |
| power | at most 250 uW | 230.8 uW | tt, sample 20002 | converter | met |
| model_agreement | at most 1 LSB | 2 LSB | 6 of 8 runs | model against converter | **not met** |
| sndr | at least 57 dB | 58.0 dB | ss_hot | model | met |
| sndr_stretch | at least 59 dB | 58.0 dB | ss_hot | model | not met (stretch goal) |
| logic_bench | 0 failed checks | 0 | | logic in the model | met |
| logic_reset | 0 unknown outputs | 0 | | logic, Icarus | met |
| flow_setup, flow_hold | at least 0 ns | 1.964 / 0.120 ns | slow and fast corners, 5 % derate | routed logic | met |
| flow_route | 0 violations | 0 | | routed logic | met |
| noise_jitter | at most 0.35 mV rms | 0.276 mV | ss_cold | extracted comp_core, .noise estimate | met |
| noise_total | at most 0.5 mV rms | 0.559 mV | ss_hot | extracted comp_core, .noise estimate | **not met** |
| vcm_settle | at most 0.04 us | 0 us | every corner | schematic | met |
| cal_common_mode | 0.70 to 0.80 V | 0.732 to 0.744 V | every corner | schematic | met |

The "Figure" column holds the worst value over the corners and samples that the row covers. The
converter rows are measured on the whole converter, with the logic in d_cosim.

### Comparator trim

Offset against trim code at a comparator common mode of 0.75 V, extracted comp_core, nominal
devices. t0 is the release of path B at code 0 (CLK rise to half VDD), s the offset per ps of
release skew, and the H shift the calibration unit's move of the threshold at the neutral code, in
steps.

| Corner | Reach, negative / positive (mV) | Largest step (mV) | Monotonic | Zero code | t0 (ns) | s (mV/ps) | Offset at code 27 (mV) | H shift (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 27.81 / 26.86 | 1.07 | yes | 28 | 4.83 | 0.101 | -1.4 | -1.03 |
| ss_hot | 32.86 / 27.36 | 1.20 | yes | 31 | 5.41 | 0.131 | -4.0 | -1.03 |
| ff_cold | 29.32 / 30.14 | 1.20 | yes | 27 | 5.06 | 0.088 | -0.3 | -0.97 |
| ss_cold | 32.98 / 28.12 | 1.20 | yes | 31 | 6.79 | 0.084 | -3.9 | -0.97 |
| tt, 1.32 V, -40 C | 26.67 / 26.86 | 1.07 | yes | 28 | 5.48 | 0.073 | -0.5 | -1.03 |
| ss (wcs), 1.32 V, -40 C | 26.16 / 25.47 | 0.95 | yes | 28 | 6.05 | 0.065 | -1.0 | -1.11 |

The weakest reach is 25.47 mV, on the positive side with slow transistors at 1.32 V and -40 C.
At 1.08 V the offset at the neutral code (-3.9 and -4.0 mV with nominal devices) is given up by
the positive reach. The trim meets its rows at every crossing of 1.08 and 1.32 V with -40 and
125 C for tt, ss and ff (Corner crossings, Trim): reach at least 25.5 mV, largest step at most
1.45 mV (ff, 125 C), monotonic at each. On the schematic of the same circuit, whose starved node
lacks the 42 fF of wiring that the drawn D lines add and that its capacitor gave up, the releases
come earlier and the trim is stronger:

| Corner | Reach, negative / positive (mV) | Largest step (mV) | t0 (ns) | Decision time (ns) |
|---|---|---|---|---|
| tt | 30.71 / 32.04 | 1.20 | 4.07 | 4.81 |
| ss_hot | 34.88 / 36.71 | 1.45 | 4.45 | 5.30 |
| ff_cold | 33.24 / 34.43 | 1.33 | 4.43 | 5.08 |
| ss_cold | 34.69 / 35.63 | 1.45 | 5.31 | 5.97 |
| tt, 1.32 V, -40 C | 29.95 / 31.03 | 1.20 | 4.69 | |
| ss (wcs), 1.32 V, -40 C | 29.13 / 30.08 | 1.20 | 5.06 | |

These schematic figures come from `signoff sim signoff/arnica.toml trim --corner
tt,ss_hot,ff_cold,ss_cold --schematic`, and the same with `comp`, on commit 19ccbb4 with nominal
devices. They are monotonic with the zero code at 27 at every corner.

![Comparator offset against trim code at the four corners, extracted comp_core, nominal devices (generated by tools/figures.py from the clean-clone sign-off run at commit 4da8199, seed 2)](figures/trim_curve.png)

### Decision time

CLK rise to DEC at the core's pins, with the input 1 mV above and 1 mV below the comparator's
tracked threshold, extracted comp_core, nominal devices. Each entry is the slower of the two signs.
The limit is 8 ns.

| Corner | Code 0, CM 0.70 / 0.80 V (ns) | Code 63, CM 0.70 / 0.80 V (ns) | Worst (ns) | Tail lead (ns) | State |
|---|---|---|---|---|---|
| tt | 6.25 / 6.22 | 6.05 / 6.02 | 6.25 | 4.11 | met |
| ss_hot | 7.19 / 7.16 | 7.01 / 6.98 | 7.19 | 4.67 | met |
| ff_cold | 6.24 / 6.19 | 5.96 / 5.93 | 6.24 | 4.25 | met |
| ss_cold | 8.26 / 8.20 | 8.03 / 7.98 | 8.26 | 5.76 | **not met** |

The comp_core configuration of the same run gives the same figures, and its decision_time row is
not met at ss_cold. Of the 8.26 ns there, 6.79 ns are path B's release at code 0, and 1.47 ns run
from the release to DEC, where the schematic takes about 0.66 ns (5.97 ns in all). A release
short enough for 8 ns would take the weakest reach of the crossings, 25.5 mV, to about 24 mV. The
decision time at each crossing of the ranges is in Corner crossings, Trim (5.61 to 7.52 ns away
from ss_cold).

At tt the decision time falls by 0.22 ns from code 0 to code 63 and changes steadily in between.
The sweep below comes from `make tdec-sweep` on commit 4da8199 (tt, nominal devices, comparator
common mode 0.75 V). It simulates the same extracted comp_core as the sign-off run and measures the
decision time as the comp bench does, at eight codes in one transient.

| Trim code | 0 | 9 | 18 | 27 | 36 | 45 | 54 | 63 |
|---|---|---|---|---|---|---|---|---|
| Threshold (mV) | 27.74 | 18.78 | 9.94 | 1.36 | -6.72 | -13.98 | -20.80 | -26.86 |
| Decision time, +1 mV (ns) | 6.24 | 6.18 | 6.13 | 6.10 | 6.07 | 6.05 | 6.03 | 6.02 |
| Decision time, -1 mV (ns) | 5.96 | 5.88 | 5.81 | 5.75 | 5.71 | 5.67 | 5.63 | 5.61 |

![Decision time against trim code at tt, extracted comp_core, nominal devices (generated by tools/figures.py from the run of make tdec-sweep on commit 4da8199)](figures/tdec_sweep.png)

### Converter

Codes at 0 V and at +0.9 V and -0.9 V differential. The code before calibration comes from a
conversion of 0 V with TRIM_OVR = 1 and TRIM_IN = 27. The offset is the code at 0 V minus 511.5,
and the code error is the worst distance from the ideal code at the three inputs (511.5, 972.3 and
50.7). The comparator's own offset at the neutral code is tracked on comp_core alone, in the same
bench, at a common mode of 0.75 V. Power is that of VDD, VREF and IBIAS at 2 MS/s, the logic
excluded. In all eight runs READY rose 55 cycles after the release of RST_N.

| Corner | Sample | Offset before calibration, converter (mV) | Comparator alone at code 27 (mV) | Code at 0 V before / after | Offset after (LSB) | Trim code | Code at +0.9 / -0.9 V | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20001 | -20.5 | -19.3 | 501 / 512 | 0.5 | 53 | 979 / 44 | 6.7 | 230.8 |
| tt | 20002 | -8.8 | -8.4 | 507 / 512 | 0.5 | 36 | 979 / 44 | 6.7 | 230.8 |
| ss_hot | 20001 | -18.6 | -18.1 | 502 / 512 | 0.5 | 49 | 979 / 45 | 6.7 | 200.9 |
| ss_hot | 20002 | -14.6 | -15.4 | 504 / 512 | 0.5 | 43 | 978 / 45 | 5.7 | 199.5 |
| ff_cold | 20001 | -22.5 | -22.1 | 500 / 511 | 0.5 | 53 | 980 / 43 | 7.7 | 295.7 |
| ff_cold | 20002 | -6.8 | -7.9 | 508 / 512 | 0.5 | 35 | 980 / 43 | 7.7 | 297.8 |
| ss_cold | 20001 | -14.6 | -13.7 | 504 / 512 | 0.5 | 43 | 979 / 45 | 6.7 | 165.7 |
| ss_cold | 20002 | -16.6 | -17.3 | 503 / 512 | 0.5 | 44 | 978 / 45 | 5.7 | 163.5 |

Every calibrated offset is 0.5 LSB, the least that a code can show. The converter's offset before
calibration, read from a code in steps of 1.95 mV, lies within 1.2 mV of the comparator's own at
every corner and sample. Power is specified at tt alone. At ff_cold the converter draws up to
297.8 uW.

![Converter offset at 0 V before and after calibration, at every corner and mismatch sample, comp_core extracted and the other blocks from their schematics (generated by tools/figures.py from the clean-clone sign-off run at commit 4da8199, seed 2)](figures/offset.png)

### Noise

.noise estimates on the extracted comp_core, referred to the comparator's input. The release
jitter is the skew noise of both precharge paths from 100 kHz up, times the trim gain that a short
transient of the same bench measures. The total is the root-sum-square of the jitter and the
preamplifier's and latch's noise over the integration.

| Corner | Preamplifier and latch (mV rms) | Release jitter (mV rms) | Total (mV rms) | Trim gain (mV/ps) |
|---|---|---|---|---|
| tt | 0.376 | 0.217 | 0.434 | 0.104 |
| ss_hot | 0.488 | 0.272 | 0.559 | 0.132 |
| ff_cold | 0.309 | 0.209 | 0.373 | 0.092 |
| ss_cold | 0.325 | 0.276 | 0.426 | 0.089 |

The limits are 0.35 mV for the release jitter and 0.5 mV for the total. The total is not met at
ss_hot, where the preamplifier's and latch's share alone is 0.488 mV; the smaller MIM on X and Y
that the trim's reach at 1.32 V and -40 C needed shortened the integration and raised it from
0.455 mV.

### Power-up

The power-up testbench ramps VREF from 0 to 1.0 V in 100 ns through 10 ohm with VDD up, releases
RST_N 40 ns after the ramp ends, and follows the first calibration's VCM sample. It contains
vcm_gen, ref_decap, the sampling switches, both arrays with their drivers and the short, all from
their schematics, with a 30 fF stand-in for the comparator's input.

| Corner | VCM settling after the ramp (us) | VCM - VREF/2 after the VCM sample (mV) | Comparator common mode in calibration (V) |
|---|---|---|---|
| tt | 0 | -1.9 | 0.741 |
| ss_hot | 0 | -0.3 | 0.744 |
| ff_cold | 0 | -0.8 | 0.742 |
| ss_cold | 0 | -11.6 | 0.732 |

VCM is within 50 mV of VREF/2 from the end of the ramp on at every corner (limit 0.04 us), and the
comparator's common mode during the first calibration lies within 0.70 to 0.80 V.

The power-up testbench starts with VDD and IBIAS up. From a cold start the trim DAC's bias needs
7 us to settle, and a calibration released earlier decides on a threshold that is still moving.
The trim DAC's cascode gate VC and unit bias VBS charge their MOS decoupling (XMCC and XMDC in
trim_idac) from the bias current. The wake bench (`make wake`) raises VDD and IBIAS from zero in
50 ns with the clock running and tracks comp_core's threshold at code 0, where the trim's release
skew, and with it the threshold's pull from the bias, is largest. Times are from the end of the
ramp, and each is the end of the first search (one every 0.47 us) from which all later ones lie
within 0.1 LSB (0.195 mV) of the last.

| Corner | Threshold within 0.1 LSB (us) | VC within 1 % (us) | VBS within 1 % (us) | Threshold 1.56 us after the ramp, from its settled value (mV) |
|---|---|---|---|---|
| tt | 4.38 | 3.44 | 3.44 | -24.9 |
| ss_hot | 4.38 | 3.91 | 3.91 | -32.0 |
| ff_cold | 3.91 | 2.97 | 3.44 | -19.3 |
| ss_cold | 5.31 | 4.38 | 4.38 | not found within 256 mV |

Before 1.56 us no search finds the threshold within 256 mV at any corner, so a calibration
released 24 CLK cycles (0.75 us) after VDD, IBIAS and the clock start together decides on a
threshold that is far from its settled value. These runs are of comp_core alone. The whole
converter was not run from a cold start.

### Model

The converter's model is model/arnica_sar_model.sv, real-number SystemVerilog around the logic
itself (rtl/arnica_ctrl.sv), run in Icarus. The held input is the tracking law of the sample's
switches applied to the input at the falling edge that ends tracking, plus kT/C. Each decision
sees the held difference, its drift over the hold, and the steps of the bottom plates, each half
weighted on its own side. The comparator decides on that difference plus its offset at the trim
code (its offset with the calibration unit on while the plates are shorted) and Gaussian noise.

| Input | Source, at the same corner and mismatch sample |
|---|---|
| offset against trim code | thresholds tracked on the extracted comp_core: codes 27, 0, 32 and 63 and 27 with the calibration unit, then the end code of the model's calibration with and without the unit (adc bench); codes 24, 27 and 30 of the noise bench (model bench) |
| comparator noise | root-sum-square of the preamplifier's and latch's noise and the release jitter, .noise estimates of the noise bench |
| DAC weights | each bottom-plate half stepped in turn on the converter's analog blocks, clock stopped, top-plate step per volt |
| tracking | DC inputs at 0, +-0.45 and +-0.9 V sampled through the same blocks: gain, offset, second- and third-order terms, and the drift between the first and last decision |

The model bench converts a coherent record of 4096 samples at 2 MS/s (2027 cycles, 0.98975 MHz) at
-1 dBFS and gives SNDR without a window, against every bin but DC.

| Corner | SNDR, sample 20001 / 20002 (dB) | Comparator noise (mV rms, estimate) |
|---|---|---|
| tt | 59.0 / 58.9 | 0.41 / 0.43 |
| ss_hot | 58.1 / 58.0 | 0.55 / 0.55 |
| ff_cold | 59.5 / 59.3 | 0.35 / 0.37 |
| ss_cold | 59.2 / 59.2 | 0.41 / 0.39 |

The limit is 57 dB and the stretch goal 59 dB. In the adc bench the model runs without noise,
because ngspice's transient is noiseless, and its calibrated codes at 0 V and +-0.9 V are compared
with the converter's:

| Corner | Worst code difference, sample 20001 / 20002 (LSB) | Trim code, converter / model, sample 20001, sample 20002 | Code at +0.9 V, -0.9 V, converter / model, sample 20001 | The same, sample 20002 |
|---|---|---|---|---|
| tt | 2 / 2 | 53 / 52, 36 / 36 | 979 / 977, 44 / 45 | 979 / 978, 44 / 46 |
| ss_hot | 2 / 1 | 49 / 48, 43 / 43 | 979 / 977, 45 / 46 | 978 / 977, 45 / 46 |
| ff_cold | 2 / 2 | 53 / 53, 35 / 35 | 980 / 978, 43 / 45 | 980 / 978, 43 / 45 |
| ss_cold | 2 / 1 | 43 / 42, 44 / 44 | 979 / 977, 45 / 46 | 978 / 977, 45 / 46 |

The limit is 1 LSB, and it is not met at any corner: the worst difference is 2 LSB in 6 of the 8
runs. The model calibrates to the converter's trim code in 5 of the 8 runs and to the code below
it in the other 3, and gives the converter's code at 0 V in 4. At +-0.9 V its codes lie 1 to
2 LSB nearer mid-scale, about 0.3 % of gain, which its DAC weights and tracking law take from a
run of the analog blocks with the comparator held in precharge.

`make model-ramp` and `make model-spectrum` run the longer records at tt on both samples, with
noise, on commit 4da8199 (seed 2):

| Figure | Sample 20001 | Sample 20002 |
|---|---|---|
| largest DNL, 64 conversions a code (LSB) | 0.21 | 0.23 |
| largest INL, end-point line (LSB) | 0.23 | 0.19 |
| SNDR, 16384 points, 8109 cycles (dB) | 59.1 | 59.0 |
| SFDR, same record (dB) | 85.1 | 84.0 |

![Model output spectrum (generated by tools/figures.py from make model-spectrum on commit 4da8199, sample 20001)](figures/model_spectrum.png)

![Model DNL and INL from the ramp (generated by tools/figures.py from make model-ramp on commit 4da8199, sample 20001)](figures/model_ramp.png)

### Logic

flow/flow.py takes arnica_ctrl through the kit's stock OpenROAD flow at 32 MHz, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners repaired and timed together under a 5 % early and
late derate. DEC is taken 8 ns after the rising edge, and the outputs to the analog blocks must be
at their pins 3 ns after the falling edge.

| Figure | Value |
|---|---|
| worst setup slack | 1.964 ns |
| worst hold slack | 0.120 ns |
| router violations | 0 |
| standard-cell area | 9,566 um2 (95 flip-flops) |
| power at 32 MHz, tt, activity of calibration and 32 conversions | 274 uW |
| the same without the flip-flops' general clock-pin power tables | 177 uW |
| power at 32 MHz, fast corner, 0.1 toggles a cycle on every input | 538 uW |

The flow bench of the same run prints every figure of the table. The typical figures read every
pin's activity from a simulation of the routed netlist inside the model. Most of the power is clocking (88 % of the 177 uW figure). The kit's Liberty gives each flip-flop's clock pin
six state-dependent internal power tables and one general table, and OpenSTA adds the general one
on top, about 1 uW a flip-flop. Without it the figure is 177 uW.

### Drawn core

comp_core is the only block that is drawn. In the comp_core configuration of the same run it has
no DRC violation in the kit's KLayout deck (density and antenna rules not run), its extraction
matches the schematic in LVS, and it covers 22,860 um2. The trim DAC takes the lower part: two
arrays of 8 rows of 37 unit cells 1.45 um wide, path A the mirror image of path B, a dummy cell at
each row's end, with the decoupling of each path's bias beside and below them. RX lies in four
lengths in the gap between the bias block and the trim array. `make layout` prints the trim DAC's
capacitance budgets from the extraction, each met on both paths:

| Budget | Limit | Drawn |
|---|---|---|
| leg, base and H nodes, wiring a unit | at most 1.5 fF | 0.45 to 0.51 fF |
| leg and H nodes, beyond 2^k cell shares of the base's | at most 0.5 fF | -0.03 to 0.06 fF |
| spread of the wiring a unit over the legs, base and H | at most 0.25 fF | 0.06 fF |
| cascode gate nets, beyond 2^k cell shares of the base's | at most 0.5 fF | -0.06 to 0.14 fF |
| spread of the cascode gate nets' wiring a unit (2.62 to 2.76 fF) | at most 0.25 fF | 0.15 fF |
| path A against path B, every leg, base and H node | at most 7 fF | 0.000 fF |
| path A against path B on the starved nodes' wiring (42.2 and 42.7 fF) | at most 2 fF | 0.48 fF |
| starved node, XCS of 2.95/2.95 um and its wiring, against the 150.3 fF it was sized for | | 149.0 and 149.5 fF |
| core area | aim 23,470 um2 | 22,860 um2 |

![comp_core as drawn at commit 19ccbb4 (generated by layout/plot.py from build/gds/comp_core.gds)](figures/comp_core_layout.png)
