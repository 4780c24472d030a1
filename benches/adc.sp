* adc: the whole arnica-sar converter at one corner, logic in d_cosim (hand-written bench)
* tools/adc_bench.py runs it beside benches/adc_pre.sp (the offset before calibration, same sample)
* and turns the measures of both into the adc figures.
* Sequence (CLK 32 MHz through a kit buffer; the logic takes every falling edge, the first at
* 17.6 ns):
*   0-665 ns    RST_N low, TRIM_OVR = 0: 20 clock cycles for the comparator's bias to reach its
*               clocked state from the operating point
*   665 ns      release: calibration (VCM sample, plates shorted, 48 decisions), READY at the 55th
*               falling edge after it (2361 ns)
*   then three conversions: 0 V, +0.9 V, -0.9 V differential; DVALID falls at edges 92, 108 and
*   124 (2892.6, 3392.6, 3892.6 ns). The inputs change at 2637.5 and 3137.5 ns, inside the hold of
*   the conversion before, never in a track window.
* Power: VDD, VREF and IBIAS averaged over the last two conversions, DVALID fall to DVALID fall
* (32 cycles, 1 us, at 2 MS/s).
.include $ROOT/benches/adc_fixture.inc
vrst rst_n 0 pwl(0 0 665n 0 665.1n {vdd})
vovr trim_ovr 0 0
* differential input about 0.5 V, 1 ns edges
vinp vinps 0 pwl(0 0.5 2637.5n 0.5 2638.5n 0.95 3137.5n 0.95 3138.5n 0.05)
vinn vinns 0 pwl(0 0.5 2637.5n 0.5 2638.5n 0.05 3137.5n 0.05 3138.5n 0.95)
* largest step 0.5 ns; tools/adc_bench.py runs the deck through tools/ngstep.py, which holds it
* to 0.1 ns while CLK is high, as in benches/adc_pre.sp
* the top plates and the bootstrap capacitors float while their switches are off, and at ss_cold
* the operating point found no solution without a path to ground: 1 Tohm at every node, which
* leaks 1 pA at 1 V, well under 1 uV over a conversion on a top plate
.option reltol=1e-3 rshunt=1e12
.tran 0.1n 3907.5n 0 0.5n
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
.meas tran to0_f find v(to0) at=3200n
.meas tran to1_f find v(to1) at=3200n
.meas tran to2_f find v(to2) at=3200n
.meas tran to3_f find v(to3) at=3200n
.meas tran to4_f find v(to4) at=3200n
.meas tran to5_f find v(to5) at=3200n
.meas tran tready when v(ready)={vdd/2} rise=1
.meas tran i_vdd avg i(vdd) from=2892.6n to=3892.6n
.meas tran i_vref avg i(vref) from=2892.6n to=3892.6n
.meas tran v_ibias avg v(ibias) from=2892.6n to=3892.6n
.meas tran i_vddl avg i(vddl) from=2892.6n to=3892.6n

.control
set num_threads=1
* the logic's XSPICE parts would lower trtol to 1 for the whole circuit; 7, as in the comparator
* benches, where the largest step was chosen
set xtrtol=7
run
.endc
.end
