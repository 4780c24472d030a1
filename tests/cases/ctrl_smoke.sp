arnica_ctrl_ams smoke test: the logic alone in d_cosim, a clock and a scripted DEC
* Runs from a folder that also holds arnica_ctrl.inc (benches/arnica_ctrl.inc with $ROOT replaced
* by the project root) and the kit's ngspice .spiceinit (OSDI models, model and cell paths).
* Writes ctrl_smoke.dat (wrdata, one time column); tests/test_ctrl.py judges it.
*
* CLK: 32 MHz, falling edges F_n at 25.675 ns + n x 31.25 ns. RST_N rises at 62 ns, between F_1
* and F_2, so the synchroniser releases at F_3 and calibration starts at F_4 (c0).
* DEC changes 2 ns after each rising edge, as the comparator would, and is taken at the next
* falling edge. Its script (decisions taken at F_n):
*   calibration, 8 decisions a trim bit from F_9 to F_56, ones per bit:
*     bit5 10110101 (5 ones: cleared)   bit4 01101001 (4-4 tie: kept)  bit3 10010010 (3: kept)
*     bit2 11111111 (8: cleared)        bit1 00000000 (0: kept)        bit0 01110111 (6: cleared)
*     -> TO = 011010 = 26, READY at F_56 (55 falling edges after RST_N rises)
*   conversions from F_56: D9..D0 at F_63..F_72, F_79..F_88, F_95..F_104:
*     1011001110 (718), 0100110001 (305), 1011001110 (718), out at F_72, F_88, F_104.
* The analog side is absent: outputs drive only their kit inverters (DOUT, DVALID, READY and
* TRIM_OUT leave through their bridges alone).

.param vd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include arnica_ctrl.inc
.options method=gear reltol=1e-4

vddl vddl 0 {vd}
vclk clk 0 PULSE(0 {vd} 10n 100p 100p 15.525n 31.25n)
vrst rst_n 0 PWL(0 0 61.9n 0 62n {vd})
vovr trim_ovr 0 0
vti ti 0 0
vdec dec 0 PWL(
+ 0.000n 0 293.300n 0 293.400n {vd} 324.550n {vd} 324.650n 0 355.800n 0 355.900n {vd}
+ 418.300n {vd} 418.400n 0 449.550n 0 449.650n {vd} 480.800n {vd} 480.900n 0 512.050n 0
+ 512.150n {vd} 543.300n {vd} 543.400n 0 574.550n 0 574.650n {vd} 637.050n {vd} 637.150n 0
+ 668.300n 0 668.400n {vd} 699.550n {vd} 699.650n 0 762.050n 0 762.150n {vd} 824.550n {vd}
+ 824.650n 0 887.050n 0 887.150n {vd} 918.300n {vd} 918.400n 0 980.800n 0 980.900n {vd}
+ 1012.050n {vd} 1012.150n 0 1043.300n 0 1043.400n {vd} 1293.300n {vd} 1293.400n 0 1574.550n 0
+ 1574.650n {vd} 1668.300n {vd} 1668.400n 0 1699.550n 0 1699.650n {vd} 1793.300n {vd}
+ 1793.400n 0 1980.800n 0 1980.900n {vd} 2012.050n {vd} 2012.150n 0 2043.300n 0 2043.400n {vd}
+ 2105.800n {vd} 2105.900n 0 2168.300n 0 2168.400n {vd} 2262.050n {vd} 2262.150n 0 2512.050n 0
+ 2512.150n {vd} 2543.300n {vd} 2543.400n 0 2605.800n 0 2605.900n {vd} 2668.300n {vd}
+ 2668.400n 0 2762.050n 0 2762.150n {vd} 2793.300n {vd} 2793.400n 0 2980.800n 0 2980.900n {vd}
+ 3012.050n {vd} 3012.150n 0 3043.300n 0 3043.400n {vd} 3105.800n {vd} 3105.900n 0 3168.300n 0
+ 3168.400n {vd} 3262.050n {vd} 3262.150n 0 )

xdut clk rst_n dec trim_ovr ti ti ti ti ti ti vddl 0
+ smp cals shrt bpa_p8 bpa_p7 bpa_p6 bpa_p5 bpa_p4 bpa_p3 bpa_p2 bpa_p1 bpa_p0 bpb_p8 bpb_p7
+ bpb_p6 bpb_p5 bpb_p4 bpb_p3 bpb_p2 bpb_p1 bpb_p0 bpa_n8 bpa_n7 bpa_n6 bpa_n5 bpa_n4 bpa_n3
+ bpa_n2 bpa_n1 bpa_n0 bpb_n8 bpb_n7 bpb_n6 bpb_n5 bpb_n4 bpb_n3 bpb_n2 bpb_n1 bpb_n0 t5 t4 t3
+ t2 t1 t0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready to5 to4 to3
+ to2 to1 to0
+ arnica_ctrl_ams vddl={vd}

.save v(clk) v(rst_n) v(dec) v(smp) v(cals) v(shrt) v(bpa_p8) v(bpa_n8) v(bpb_p8) v(bpb_n8)
.save v(ready) v(dvalid) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(to5) v(to4) v(to3) v(to2)
.save v(to1) v(to0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3.3u
wrdata ctrl_smoke.dat v(clk) v(rst_n) v(dec) v(smp) v(cals) v(shrt) v(bpa_p8) v(bpa_n8) v(bpb_p8) v(bpb_n8) v(ready) v(dvalid) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
.end
