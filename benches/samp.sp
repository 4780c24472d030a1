arnica-sar sampling network: sample_sw, cdac, bp_drv, short_sw, vcm_gen, ref_decap
* Three converters' front ends (both sides each) run one calibration sample and two conversions;
* a fourth, differential pair tracks a 0.99 MHz sine with its switches held on.
*
* Time base: the logic moves at falling CLK edges, e_k = k T, T = 31.25 ns (32 MHz).
*   e1..e4   cals = 1 (VCM switches on, 3 cycles), shrt = 1 from e1 to e7
*   e5..e7   calibration lift (b8 a-halves to VREF), then plates back to the sample state
*   e8..e13  conversion 1: track the previous input PREV (5 cycles), sample at e13
*   e14      lift; e24 plates back to the sample state
*   e24      conversion 2: smp = 1 and the input steps from PREV to X (1 ns edge): a full-swing
*            step at the start of the 156 ns track
*   e29 = ts sampling instant; e30 lift, held; e31 b0 b-half to VREF (the LSB-half step);
*            the switch stays off to ts + 500 ns (16 cycles)
*   ts+80 ns the input ramps back to PREV in 20 ns (the off switch then sees the widest swing;
*            after the step measurements, inside the droop window, so its feedthrough counts)
* Converter a: P side X = 0.25 V (PREV 1.0), N side 0.75 V (PREV 0)
* Converter b: P side X = 0.50 V (PREV 0),   N side 0.50 V (PREV 1.0)
* Converter c: P side X = 1.00 V (PREV 0),   N side 0.00 V (PREV 1.0)   (full scale, 2 V diff)
*
* Figures (1 LSB = 2 V / 1024 = 1.953 mV; worst over the six sides unless said):
*   samp.settle_lsb     |V(top) - X| at ts: tracking error after the 156 ns track
*   samp.pedestal_lsb   |V(top)(ts + 10 ns) - V(top)(ts)|: step when the switch opens
*   samp.inj_gain_pct   signal-dependent part of the pedestal, as a gain error:
*                       100 x (pedestal at X = 1.0 - pedestal at X = 0) / 1 V (converter c)
*   samp.droop_lsb      drift of the lifted, held top plate from e31 + 16 ns (after the last
*                       plate step) to ts + 500 ns, scaled to the whole 16-cycle hold (x 500 / 421.5)
*   samp.par_pct        top-plate parasitic Cp (switches plus the 30 fF comparator stand-in) in %
*                       of C_T, from the b8 step settled at e30 + 30 ns: VREF/4 / step - 1,
*                       since step = VREF (C_T/4) / (C_T + Cp) (converter c, P side: 1.25 V)
*   samp.sw_par_pct     the same less the stand-in (30.0 fF / 3056 fF = 0.982 %): the switches' share
*   samp.gain_err_pct   sw_par_pct + inj_gain_pct: the switches' share of the gain error
*   samp.step_err_pct   deviation of a plate step 15 ns after its driver's input edge (less the
*                       hold drift of the 15 ns before the edge, extrapolated) from the
*                       ideal VREF w / (512 + p), p = 512 Cp / C_T as measured above, w = 128 for
*                       the b8 a-half (lift, converter c P side) and 0.5 for the b0 b-half
*                       (converter b P side, 0.75 V, below VDD, where hold leakage at 125 C
*                       stays out of the 15 ns window): worst |.| of both, in %
*   samp.vref_droop_lsb VREF deviation at the decision instant 15.6 ns after the lift (both
*                       sides' b8 a-halves switch through the bench's 10 ohm) and after the b0 step
*   samp.vcm_err_mv     |V(top) - VREF/2| at the end of the 3-cycle VCM sample (the plates start
*                       0.25 V below VCM, .ic)
*   samp.cal_diff_mv    |V(topP) - V(topN)| after the calibration lift, shorted (converter b)
*   samp.cal_cm_v       comparator common mode after the calibration lift (converter b)
*   samp.conv_cm_v      comparator common mode at the first decision of conversion 2, mid-scale
*                       (converter b, e31 - 1 ns)
*   samp.cm_diff_mv     cal_cm_v - conv_cm_v
*   samp.track_dbc      harmonics 2..5 against the fundamental of the tracked differential
*                       top plates, 0.99 MHz, -1 dBFS, switches held on (one exact period)
*   samp.track_se_dbc   harmonics 2..3 of the P side alone, same run
*   samp.vgs_on_v       gate-source of the main NMOS at the end of the track (converter c, 1.0 V)
*   samp.pair_max_v     largest gate-source, gate-drain or capacitor voltage inside that switch
*                       over conversion 2; samp.mn4_vds_max_v the cascode MN4's drain-source
*   samp.pwr_boot_uw    VDD power of the two VIN sampling switches of one converter at 2 MS/s
*   samp.pwr_vcm_uw     VREF power of vcm_gen
* The held top plates have no DC path (switches off), which stalls the operating point: a 1 Tohm
* shunt on every node gives them one (1 pA at 1 V: 0.2 uV over a 500 ns hold on 3.1 pF).
.option rshunt=1e12
.param tclk = 31.25n
.param ts = {29*tclk}
.param fin = 0.99e6
.param ain = {0.5*10**(-1/20)}
* supplies: the sampling switches, the VCM switches, the drivers' VDD stage, the logic stand-ins
Vsw vdsw 0 {vdd}
Vcal vdcal 0 {vdd}
Vdrv vddrv 0 {vdd}
Vlog vlog 0 {vdd}

* --- controls: the logic's outputs, from PWL sources through kit buffers on their own supply
Vsmp smpi 0 pwl(0 0 {8*tclk} 0 {8*tclk+0.1n} {vdd} {13*tclk} {vdd} {13*tclk+0.1n} 0
+ {24*tclk} 0 {24*tclk+0.1n} {vdd} {29*tclk} {vdd} {29*tclk+0.1n} 0)
Vcals calsi 0 pwl(0 0 {1*tclk} 0 {1*tclk+0.1n} {vdd} {4*tclk} {vdd} {4*tclk+0.1n} 0)
Vshrt shrti 0 pwl(0 0 {1*tclk} 0 {1*tclk+0.1n} {vdd} {7*tclk} {vdd} {7*tclk+0.1n} 0)
Vda8 da8i 0 pwl(0 0 {5*tclk} 0 {5*tclk+0.1n} {vdd} {7*tclk} {vdd} {7*tclk+0.1n} 0
+ {14*tclk} 0 {14*tclk+0.1n} {vdd} {24*tclk} {vdd} {24*tclk+0.1n} 0 {30*tclk} 0 {30*tclk+0.1n} {vdd})
Vdb0 db0i 0 pwl(0 0 {31*tclk} 0 {31*tclk+0.1n} {vdd})
Xbsmp smp smpi vlog 0 sg13g2_buf_1
Xbcal cals calsi vlog 0 sg13g2_buf_1
Xbsht shrt shrti vlog 0 sg13g2_buf_1
Xbda8 da8 da8i vlog 0 sg13g2_buf_1
Xbdb0 db0 db0i vlog 0 sg13g2_buf_1

* --- one side: VIN switch, VCM switch, array, drivers, comparator stand-in
.subckt side TOP IN VCM VREF VDSW VDCAL VDDRV VLOG SMP CALS DA8 DB0
XSW IN TOP SMP VDSW 0 sample_sw
XSC VCM TOP CALS VDCAL 0 sample_sw
XDAC TOP PA8 PB8 PA7 PB7 PA6 PB6 PA5 PB5 PA4 PB4 PA3 PB3 PA2 PB2 PA1 PB1 PA0 PB0 0 cdac
* sample state: a-halves at VREF but b8's (DA8 switches it), b-halves at VSS but b0's (DB0)
XDRV VREF 0 VDDRV DA8 0 VLOG 0 VLOG 0 VLOG 0 VLOG 0 VLOG 0 VLOG 0 VLOG 0 VLOG DB0
+ PA8 PB8 PA7 PB7 PA6 PB6 PA5 PB5 PA4 PB4 PA3 PB3 PA2 PB2 PA1 PB1 PA0 PB0 bp_drv
* comparator input stand-in, 30.0 fF (estimate; comp_core quotes 20-40 fF a side)
XCMP TOP 0 cap_cmim w=4.42u l=4.42u
.ends side

* --- one converter's front end: VREF through 10 ohm, ref_decap, vcm_gen (own 10 ohm feed, so
* its current reads off that resistor), both sides, the short; inputs through 500 ohm
.subckt fe TOPP TOPN VREF VCM VDSW VDCAL VDDRV VLOG SMP CALS SHRT DA8 DB0 xp=0.5 pp=0
Vr vrs 0 {vref}
Rr vrs VREF 10
Rv vrs vrv 10
XDEC VREF 0 ref_decap
XVCM vrv VCM 0 vcm_gen
Vp sp 0 pwl(0 {pp} {24*tclk} {pp} {24*tclk+1n} {xp} {ts+80n} {xp} {ts+100n} {pp})
Vn sn 0 pwl(0 {1-pp} {24*tclk} {1-pp} {24*tclk+1n} {1-xp} {ts+80n} {1-xp} {ts+100n} {1-pp})
Rp sp inp 500
Rn sn inn 500
XP TOPP inp VCM VREF VDSW VDCAL VDDRV VLOG SMP CALS DA8 DB0 side
XN TOPN inn VCM VREF VDSW VDCAL VDDRV VLOG SMP CALS DA8 DB0 side
XSH TOPP TOPN SHRT VDSW 0 short_sw
.ends fe

Xa tpa tna vra vca vdsw vdcal vddrv vlog smp cals shrt da8 db0 fe xp=0.25 pp=1.0
Xb tpb tnb vrb vcb vdsw vdcal vddrv vlog smp cals shrt da8 db0 fe xp=0.5 pp=0
Xc tpc tnc vrc vcc vdsw vdcal vddrv vlog smp cals shrt da8 db0 fe xp=1.0 pp=0
* the plates start where a VREF ramp leaves them at power-up: the sample state's a-halves share
* of VREF, 127.5 / 512 (0.245 V in the powerup bench). Only the VCM and calibration figures
* depend on it.
.ic v(tpa)=0.25 v(tna)=0.25 v(tpb)=0.25 v(tnb)=0.25 v(tpc)=0.25 v(tnc)=0.25

* --- tracking pair: switches on from 5 ns, plates in the sample state, -1 dBFS sine
Vtrk trki 0 pwl(0 0 5n 0 5.1n {vdd})
Xbtrk trk trki vlog 0 sg13g2_buf_1
Vrt vrt 0 {vref}
Vtp stp 0 sin(0.5 {ain} {fin})
Vtn stn 0 sin(0.5 {-ain} {fin})
Rtp stp intp 500
Rtn stn intn 500
XTSP intp ttp trk vdsw 0 sample_sw
XTSN intn ttn trk vdsw 0 sample_sw
XTDP ttp 0 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 0 cdac
XTDN ttn 0 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 vrt 0 0 cdac
XTCP ttp 0 cap_cmim w=4.42u l=4.42u
XTCN ttn 0 cap_cmim w=4.42u l=4.42u

.control
set num_threads=1
* tstep: 10000 points per period of fin (for the tracking DFT); it is also the largest time step
tran 0.101010101n 1410n
* bootstrap of converter c, P side (the 0 -> 1.0 V step): the largest voltage across a
* gate-source, gate-drain or capacitor pair inside the switch (CT-CB, G-X, CT-X, X-CB, G-IN) over
* conversion 2, and MN4's drain-source (G - R) apart, since the cascode's turn-off transient
* reaches about IN + Vth. Taken on the simulator's own time points, as the edges last tens of ps.
let win = (time gt 740e-9) * (time lt 1000e-9)
let p1 = vecmax(win * abs(v(xc.xp.xsw.ct) - v(xc.xp.xsw.cb)))
let p2 = vecmax(win * abs(v(xc.xp.xsw.g) - v(xc.xp.xsw.x)))
let p3 = vecmax(win * abs(v(xc.xp.xsw.ct) - v(xc.xp.xsw.x)))
let p4 = vecmax(win * abs(v(xc.xp.xsw.x) - v(xc.xp.xsw.cb)))
let p5 = vecmax(win * abs(v(xc.xp.xsw.g) - v(xc.inp)))
let pairmax = p1
if p2 gt pairmax
  let pairmax = p2
end
if p3 gt pairmax
  let pairmax = p3
end
if p4 gt pairmax
  let pairmax = p4
end
if p5 gt pairmax
  let pairmax = p5
end
let mn4vds = vecmax(win * (v(xc.xp.xsw.g) - v(xc.xp.xsw.r)))
echo "pair_max_v = $&pairmax"
echo "mn4_vds_max_v = $&mn4vds"
* every other figure is read off a uniform grid of that step (linear interpolation), by index
linearize v(tpa) v(tna) v(tpb) v(tnb) v(tpc) v(tnc) v(vrb) v(vrc) v(vdsw) i(Vsw) v(xb.vrs) v(xb.vrv) v(xc.inp) v(xc.xp.xsw.g) v(xc.xp.xsw.ct) v(xc.xp.xsw.cb) v(xc.xp.xsw.x) v(xc.xp.xsw.r) v(ttp) v(ttn)
let dt = 0.101010101e-9
define at(vv, tt) vv[floor(tt / dt + 0.5)]
define avgover(vv, t1, t2) mean(vv[floor(t1 / dt + 0.5), floor(t2 / dt + 0.5)])
define maxover(vv, t1, t2) vecmax(vv[floor(t1 / dt + 0.5), floor(t2 / dt + 0.5)])
let lsb = 2 / 1024
let ts = 906.25e-9
* the six sides: target X, plate at ts, at ts + 10 ns, and over the droop window
let xs = vector(6)
let st = vector(6)
let ho = vector(6)
let dr = vector(6)
let xs[0] = 0.25
let st[0] = at(v(tpa), ts)
let ho[0] = at(v(tpa), ts + 10e-9)
let dr[0] = at(v(tpa), 1406.25e-9) - at(v(tpa), 984.75e-9)
let xs[1] = 0.75
let st[1] = at(v(tna), ts)
let ho[1] = at(v(tna), ts + 10e-9)
let dr[1] = at(v(tna), 1406.25e-9) - at(v(tna), 984.75e-9)
let xs[2] = 0.5
let st[2] = at(v(tpb), ts)
let ho[2] = at(v(tpb), ts + 10e-9)
let dr[2] = at(v(tpb), 1406.25e-9) - at(v(tpb), 984.75e-9)
let xs[3] = 0.5
let st[3] = at(v(tnb), ts)
let ho[3] = at(v(tnb), ts + 10e-9)
let dr[3] = at(v(tnb), 1406.25e-9) - at(v(tnb), 984.75e-9)
let xs[4] = 1.0
let st[4] = at(v(tpc), ts)
let ho[4] = at(v(tpc), ts + 10e-9)
let dr[4] = at(v(tpc), 1406.25e-9) - at(v(tpc), 984.75e-9)
let xs[5] = 0.0
let st[5] = at(v(tnc), ts)
let ho[5] = at(v(tnc), ts + 10e-9)
let dr[5] = at(v(tnc), 1406.25e-9) - at(v(tnc), 984.75e-9)
let settle = vecmax(abs(st - xs)) / lsb
let ped = ho - st
let pedestal = vecmax(abs(ped)) / lsb
let inj = 100 * (ped[4] - ped[5]) / 1.0
* droop: from e31 + 16 ns (984.75 ns) to ts + 500 ns, scaled to 500 ns
let droop = vecmax(abs(dr)) * 500 / 421.5 / lsb
* plate steps, each less the hold drift of the 15 ns before its edge, extrapolated (leakage
* at 125 C is not a step error)
* b8 lift at e30 = 937.5 ns, converter c, P side (1.0 V -> 1.25 V)
let vr8 = at(v(vrc), 937.3e-9)
let t8z = at(v(tpc), 922.3e-9)
let t8a = at(v(tpc), 937.3e-9)
let t8b = at(v(tpc), 952.5e-9)
let t8c = at(v(tpc), 967.5e-9)
let dr8 = (t8a - t8z) / 15
let step8 = t8b - t8a - 15.2 * dr8
let step8f = t8c - t8a - 30.2 * dr8
let parp = 100 * (vr8 / 4 / step8f - 1)
let swpar = parp - 0.982
let gain = swpar + inj
* b0 step at e31 = 968.75 ns, converter b, P side (0.75 V)
let vr0 = at(v(vrb), 968.55e-9)
let t0z = at(v(tpb), 953.55e-9)
let t0a = at(v(tpb), 968.55e-9)
let t0b = at(v(tpb), 983.75e-9)
let step0 = t0b - t0a - 15.2 * (t0a - t0z) / 15
let pp = 512 * parp / 100
let e8 = 100 * (step8 / (vr8 * 128 / (512 + pp)) - 1)
let e0 = 100 * (step0 / (vr0 * 0.5 / (512 + pp)) - 1)
let stepe = abs(e8)
if abs(e0) gt abs(e8)
  let stepe = abs(e0)
end
* VREF at the decision instants, 15.6 ns after the lift and after the b0 step
let vdroop = abs(at(v(vrc), 953.1e-9) - vr8) / lsb
let vd0 = abs(at(v(vrb), 984.35e-9) - vr0) / lsb
if vd0 gt vdroop
  let vdroop = vd0
end
* calibration: the VCM sample ends at e4 = 125 ns; shorted, lifted plates at e7 - 1 ns
let vh = at(v(vrb), 125e-9) / 2
let cv = vector(4)
let cv[0] = at(v(tpb), 125e-9)
let cv[1] = at(v(tnb), 125e-9)
let cv[2] = at(v(tpa), 125e-9)
let cv[3] = at(v(tpc), 125e-9)
let vcmerr = 1000 * vecmax(abs(cv - vh))
let l0 = at(v(tpb), 217.75e-9)
let l1 = at(v(tnb), 217.75e-9)
let caldiff = 1000 * abs(l0 - l1)
let calcm = (l0 + l1) / 2
let convcm = (at(v(tpb), 967.75e-9) + at(v(tnb), 967.75e-9)) / 2
let cmdiff = 1000 * (calcm - convcm)
* VGS of the main NMOS of converter c, P side, at the end of the track (IN = 1.0 V)
let gin = v(xc.xp.xsw.g) - v(xc.inp)
let vgson = at(gin, 905e-9)
* power over conversion 2 (e24..e40, 500 ns = one conversion at 2 MS/s): the VIN switches'
* supply (two a converter, six here), and the vcm_gen feed (current read off its 10 ohm)
let pboot = 1e6 * abs(avgover(i(Vsw), 750e-9, 1250e-9)) * at(v(vdsw), 100e-9) / 3
let pvcm = 1e6 * avgover((v(xb.vrs) - v(xb.vrv)) / 10 * v(xb.vrs), 750e-9, 1250e-9)
* tracking: DFT of the differential top plates over the last exact period (10000 points)
let np = length(v(ttp))
let n1 = np - 10000
let n2 = np - 1
let vw = v(ttp)[n1,n2] - v(ttn)[n1,n2]
let tw = time[n1,n2]
let w = 2 * pi * 0.99e6
let a1 = 2 * mean(vw * sin(w * tw))
let b1 = 2 * mean(vw * cos(w * tw))
let a2 = 2 * mean(vw * sin(2 * w * tw))
let b2 = 2 * mean(vw * cos(2 * w * tw))
let a3 = 2 * mean(vw * sin(3 * w * tw))
let b3 = 2 * mean(vw * cos(3 * w * tw))
let a4 = 2 * mean(vw * sin(4 * w * tw))
let b4 = 2 * mean(vw * cos(4 * w * tw))
let a5 = 2 * mean(vw * sin(5 * w * tw))
let b5 = 2 * mean(vw * cos(5 * w * tw))
let hsum = a2^2 + b2^2 + a3^2 + b3^2 + a4^2 + b4^2 + a5^2 + b5^2
let fund = a1^2 + b1^2
let trk = 10 * log10(hsum / fund)
let fundv = sqrt(fund)
* the P side alone (its even harmonics cancel in the pair only as far as the sides match)
let vw = v(ttp)[n1,n2]
let a1 = 2 * mean(vw * sin(w * tw))
let b1 = 2 * mean(vw * cos(w * tw))
let a2 = 2 * mean(vw * sin(2 * w * tw))
let b2 = 2 * mean(vw * cos(2 * w * tw))
let a3 = 2 * mean(vw * sin(3 * w * tw))
let b3 = 2 * mean(vw * cos(3 * w * tw))
let trkse = 10 * log10((a2^2 + b2^2 + a3^2 + b3^2) / (a1^2 + b1^2))
let step8m = 1000 * step8
let step0m = 1000 * step0
echo "settle_lsb = $&settle"
echo "pedestal_lsb = $&pedestal"
echo "inj_gain_pct = $&inj"
echo "droop_lsb = $&droop"
echo "par_pct = $&parp"
echo "sw_par_pct = $&swpar"
echo "gain_err_pct = $&gain"
echo "step_b8_mv = $&step8m"
echo "step_b0_mv = $&step0m"
echo "step_err_pct = $&stepe"
echo "vref_droop_lsb = $&vdroop"
echo "vcm_err_mv = $&vcmerr"
echo "cal_diff_mv = $&caldiff"
echo "cal_cm_v = $&calcm"
echo "conv_cm_v = $&convcm"
echo "cm_diff_mv = $&cmdiff"
echo "vgs_on_v = $&vgson"
echo "pwr_boot_uw = $&pboot"
echo "pwr_vcm_uw = $&pvcm"
echo "track_dbc = $&trk"
echo "track_fund_v = $&fundv"
echo "track_se_dbc = $&trkse"
.endc
.end
