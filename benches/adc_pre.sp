* adc_pre: arnica-sar before calibration: TRIM_OVR at the neutral code, one conversion of 0 V
* (hand-written bench; tools/adc_bench.py runs it beside benches/adc.sp, same sample, and reads
* the offset before calibration from its code).
* Sequence (CLK 32 MHz through a kit buffer; the logic takes every falling edge, the first at
* 17.6 ns): RST_N low to 665 ns with TRIM_OVR = 1, TRIM_IN = 27; release at 665 ns: READY at once,
* one conversion of 0 V differential, DVALID falls at the 40th falling edge (1267.6 ns).
.include $ROOT/benches/adc_fixture.inc
vrst rst_n 0 pwl(0 0 665n 0 665.1n {vdd})
vovr trim_ovr 0 {vdd}
vinp vinps 0 0.5
vinn vinns 0 0.5
* largest step 0.5 ns; tools/adc_bench.py runs the deck through tools/ngstep.py, which holds it
* to 0.1 ns from 2 ns before each CLK rise to 0.5 ns after its fall: the comparator's release skew
* needs a fine step (design notes), and both converter decks use the same schedule, so the
* calibration meets the same simulated comparator
* the top plates and the bootstrap capacitors float while their switches are off, and at ss_cold
* the operating point found no solution without a path to ground: 1 Tohm at every node, which
* leaks 1 pA at 1 V, well under 1 uV over a conversion on a top plate
.option reltol=1e-3 rshunt=1e12
.tran 0.1n 1285n 0 0.5n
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

.control
set num_threads=1
* the logic's XSPICE parts would lower trtol to 1 for the whole circuit; 7, as in the comparator
* benches, where the largest step was chosen
set xtrtol=7
run
.endc
.end
