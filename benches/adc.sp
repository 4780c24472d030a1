* adc: the whole arnica-sar converter at one corner, logic in d_cosim (hand-written bench)
* comp_core comes first in the netlist (inside arnica_sar, the deck's first instance), so the mismatch
* draw of the comparator follows the run's seed and nothing ahead of it.
* Sequence (CLK 32 MHz through a kit buffer; the logic takes every falling edge):
*   0-40 ns      RST_N low, TRIM_OVR = 1, TRIM_IN = 27 (the neutral code)
*   40 ns        release: READY at once, one conversion of 0 V: the offset before calibration
*   660-720 ns   RST_N low again, TRIM_OVR = 0; release at 720 ns: calibration, then READY
*   then three conversions: 0 V, +0.9 V, -0.9 V differential (inputs change at 2700 and 3200 ns,
*   inside the hold of the conversion before, never in a track window)
* Inputs: common mode 0.5 V, 500 ohm each; VREF 1.0 V through 10 ohm; IBIAS 5 uA from the bench.
* The logic's kit cells sit on a supply of their own (vddl), so their power is printed apart.
* tools/adc_post.py turns the measures into the adc figures.
.include $ROOT/cells/arnica_sar.spice
.include $ROOT/benches/arnica_ctrl.inc
.param vref=1.0 ibias=5u
xsar vdd 0 vref ibias clk vinp vinn smp cals shrt
+ bpa_p8 bpa_p7 bpa_p6 bpa_p5 bpa_p4 bpa_p3 bpa_p2 bpa_p1 bpa_p0
+ bpb_p8 bpb_p7 bpb_p6 bpb_p5 bpb_p4 bpb_p3 bpb_p2 bpb_p1 bpb_p0
+ bpa_n8 bpa_n7 bpa_n6 bpa_n5 bpa_n4 bpa_n3 bpa_n2 bpa_n1 bpa_n0
+ bpb_n8 bpb_n7 bpb_n6 bpb_n5 bpb_n4 bpb_n3 bpb_n2 bpb_n1 bpb_n0
+ t5 t4 t3 t2 t1 t0 dec arnica_sar
xctl clk rst_n dec trim_ovr ti5 ti4 ti3 ti2 ti1 ti0 vddl 0 smp cals shrt
+ bpa_p8 bpa_p7 bpa_p6 bpa_p5 bpa_p4 bpa_p3 bpa_p2 bpa_p1 bpa_p0
+ bpb_p8 bpb_p7 bpb_p6 bpb_p5 bpb_p4 bpb_p3 bpb_p2 bpb_p1 bpb_p0
+ bpa_n8 bpa_n7 bpa_n6 bpa_n5 bpa_n4 bpa_n3 bpa_n2 bpa_n1 bpa_n0
+ bpb_n8 bpb_n7 bpb_n6 bpb_n5 bpb_n4 bpb_n3 bpb_n2 bpb_n1 bpb_n0
+ t5 t4 t3 t2 t1 t0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready to5 to4 to3 to2 to1 to0
+ arnica_ctrl_ams vddl={vdd}
* supplies: the converter's VDD, the logic's own, and the bench's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
* reference through 10 ohm (bonding and wiring), bias current from the bench's supply
vref vrefs 0 {vref}
rref vrefs vref 10
ib vddb ibias {ibias}
* clock: 32 MHz, 50 %, 50 ps edges, through a kit buffer
vclk clk0 0 pulse(0 {vdd} 2n 50p 50p 15.575n 31.25n)
xclk clk clk0 vddb 0 sg13g2_buf_4
* reset and the trim override, through kit buffers
vrst rst0 0 pwl(0 0 40n 0 40.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd})
xrst rst_n rst0 vddb 0 sg13g2_buf_1
vovr ovr0 0 pwl(0 {vdd} 660n {vdd} 660.1n 0)
xovr trim_ovr ovr0 vddb 0 sg13g2_buf_1
* TRIM_IN = 27 = 011011
vti ti_hi 0 {vdd}
xti5 ti5 0 vddb 0 sg13g2_buf_1
xti4 ti4 ti_hi vddb 0 sg13g2_buf_1
xti3 ti3 ti_hi vddb 0 sg13g2_buf_1
xti2 ti2 0 vddb 0 sg13g2_buf_1
xti1 ti1 ti_hi vddb 0 sg13g2_buf_1
xti0 ti0 ti_hi vddb 0 sg13g2_buf_1
* differential input about 0.5 V, 500 ohm each, 1 ns edges
vinp vinps 0 pwl(0 0.5 2700n 0.5 2701n 0.95 3200n 0.95 3201n 0.05)
vinn vinns 0 pwl(0 0.5 2700n 0.5 2701n 0.05 3200n 0.05 3201n 0.95)
rinp vinps vinp 500
rinn vinns vinn 500
* the logic's outputs that no analog block loads: one kit cell input each, as the logic's next stage

xld9 ld9 dout9 vddb 0 sg13g2_inv_1
xld8 ld8 dout8 vddb 0 sg13g2_inv_1
xld7 ld7 dout7 vddb 0 sg13g2_inv_1
xld6 ld6 dout6 vddb 0 sg13g2_inv_1
xld5 ld5 dout5 vddb 0 sg13g2_inv_1
xld4 ld4 dout4 vddb 0 sg13g2_inv_1
xld3 ld3 dout3 vddb 0 sg13g2_inv_1
xld2 ld2 dout2 vddb 0 sg13g2_inv_1
xld1 ld1 dout1 vddb 0 sg13g2_inv_1
xld0 ld0 dout0 vddb 0 sg13g2_inv_1
xldv ldv dvalid vddb 0 sg13g2_inv_1
xldr ldr ready vddb 0 sg13g2_inv_1
xldt0 ldt0 to0 vddb 0 sg13g2_inv_1
xldt1 ldt1 to1 vddb 0 sg13g2_inv_1
xldt2 ldt2 to2 vddb 0 sg13g2_inv_1
xldt3 ldt3 to3 vddb 0 sg13g2_inv_1
xldt4 ldt4 to4 vddb 0 sg13g2_inv_1
xldt5 ldt5 to5 vddb 0 sg13g2_inv_1

.tran 0.1n 3970n
* conversions end with DVALID high for one cycle; DOUT holds, so it is read where DVALID falls

.meas tran b0_1 find v(dout0) when v(dvalid)={vdd/2} fall=1
.meas tran b1_1 find v(dout1) when v(dvalid)={vdd/2} fall=1
.meas tran b2_1 find v(dout2) when v(dvalid)={vdd/2} fall=1
.meas tran b3_1 find v(dout3) when v(dvalid)={vdd/2} fall=1
.meas tran b4_1 find v(dout4) when v(dvalid)={vdd/2} fall=1
.meas tran b5_1 find v(dout5) when v(dvalid)={vdd/2} fall=1
.meas tran b6_1 find v(dout6) when v(dvalid)={vdd/2} fall=1
.meas tran b7_1 find v(dout7) when v(dvalid)={vdd/2} fall=1
.meas tran b8_1 find v(dout8) when v(dvalid)={vdd/2} fall=1
.meas tran b9_1 find v(dout9) when v(dvalid)={vdd/2} fall=1
.meas tran tdv_1 when v(dvalid)={vdd/2} fall=1
.meas tran b0_2 find v(dout0) when v(dvalid)={vdd/2} fall=2
.meas tran b1_2 find v(dout1) when v(dvalid)={vdd/2} fall=2
.meas tran b2_2 find v(dout2) when v(dvalid)={vdd/2} fall=2
.meas tran b3_2 find v(dout3) when v(dvalid)={vdd/2} fall=2
.meas tran b4_2 find v(dout4) when v(dvalid)={vdd/2} fall=2
.meas tran b5_2 find v(dout5) when v(dvalid)={vdd/2} fall=2
.meas tran b6_2 find v(dout6) when v(dvalid)={vdd/2} fall=2
.meas tran b7_2 find v(dout7) when v(dvalid)={vdd/2} fall=2
.meas tran b8_2 find v(dout8) when v(dvalid)={vdd/2} fall=2
.meas tran b9_2 find v(dout9) when v(dvalid)={vdd/2} fall=2
.meas tran tdv_2 when v(dvalid)={vdd/2} fall=2
.meas tran b0_3 find v(dout0) when v(dvalid)={vdd/2} fall=3
.meas tran b1_3 find v(dout1) when v(dvalid)={vdd/2} fall=3
.meas tran b2_3 find v(dout2) when v(dvalid)={vdd/2} fall=3
.meas tran b3_3 find v(dout3) when v(dvalid)={vdd/2} fall=3
.meas tran b4_3 find v(dout4) when v(dvalid)={vdd/2} fall=3
.meas tran b5_3 find v(dout5) when v(dvalid)={vdd/2} fall=3
.meas tran b6_3 find v(dout6) when v(dvalid)={vdd/2} fall=3
.meas tran b7_3 find v(dout7) when v(dvalid)={vdd/2} fall=3
.meas tran b8_3 find v(dout8) when v(dvalid)={vdd/2} fall=3
.meas tran b9_3 find v(dout9) when v(dvalid)={vdd/2} fall=3
.meas tran tdv_3 when v(dvalid)={vdd/2} fall=3
.meas tran b0_4 find v(dout0) when v(dvalid)={vdd/2} fall=4
.meas tran b1_4 find v(dout1) when v(dvalid)={vdd/2} fall=4
.meas tran b2_4 find v(dout2) when v(dvalid)={vdd/2} fall=4
.meas tran b3_4 find v(dout3) when v(dvalid)={vdd/2} fall=4
.meas tran b4_4 find v(dout4) when v(dvalid)={vdd/2} fall=4
.meas tran b5_4 find v(dout5) when v(dvalid)={vdd/2} fall=4
.meas tran b6_4 find v(dout6) when v(dvalid)={vdd/2} fall=4
.meas tran b7_4 find v(dout7) when v(dvalid)={vdd/2} fall=4
.meas tran b8_4 find v(dout8) when v(dvalid)={vdd/2} fall=4
.meas tran b9_4 find v(dout9) when v(dvalid)={vdd/2} fall=4
.meas tran tdv_4 when v(dvalid)={vdd/2} fall=4
.meas tran to0_f find v(to0) at=3900n
.meas tran to1_f find v(to1) at=3900n
.meas tran to2_f find v(to2) at=3900n
.meas tran to3_f find v(to3) at=3900n
.meas tran to4_f find v(to4) at=3900n
.meas tran to5_f find v(to5) at=3900n
.meas tran tready when v(ready)={vdd/2} rise=2
.meas tran ready_pre find v(ready) at=600n
* power over the last two conversions (+0.9 V and -0.9 V), DVALID fall to DVALID fall: 32 cycles
.meas tran i_vdd avg i(vdd) from=2955n to=3955n
.meas tran i_vref avg i(vref) from=2955n to=3955n
.meas tran v_ibias avg v(ibias) from=2955n to=3955n
.meas tran i_vddl avg i(vddl) from=2955n to=3955n

.control
set num_threads=1
run
.endc
.end
