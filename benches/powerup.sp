arnica-sar power-up: vcm_gen from a VREF ramp into the first calibration's VCM sample
* VDD is up; VREF rises from 0 to its value in 100 ns through the bench's 10 ohm, every node
* starting at 0 V (uic). RST_N is released 40 ns after the ramp ends (the earliest release),
* and the logic's outputs follow on the falling CLK edges of that bench (17.6 ns + k T): c0, the
* third edge after the release, closes the VCM switches (CALS) and the short (SHRT) for three
* cycles, and c4 lifts the b8 a-halves.
*
* Figures:
*   vcm_settle_us     time from the end of the ramp until VCM stays within 50 mV of VREF/2
*                     (0 when it already is; the run lasts 20 us)
*   vcm_err_rel_mv    VCM - VREF/2 at the release
*   plate_v           top plates' common mode just before c0, where the VREF ramp left them
*   vcm_err_cal_mv    VCM - VREF/2 at the end of the VCM sample (c3), after the plates' share
*   cal_cm_v          comparator common mode after the lift (c6 - 1 ns)
.param tclk = 31.25n
.param tramp = 100n
.param trel = {tramp + 40n}
.param tc0 = {17.6n + 6*tclk}
.param tstop = 20u

Vdd vdd 0 {vdd}
Vr vrs 0 pwl(0 0 {tramp} {vref})
Rr vrs vref 10

* logic outputs through kit buffers
Vcals calsi 0 pwl(0 0 {tc0} 0 {tc0+0.1n} {vdd} {tc0+3*tclk} {vdd} {tc0+3*tclk+0.1n} 0)
Vshrt shrti 0 pwl(0 0 {tc0} 0 {tc0+0.1n} {vdd})
Vda8 da8i 0 pwl(0 0 {tc0+4*tclk} 0 {tc0+4*tclk+0.1n} {vdd})
Xbcal cals calsi vdd 0 sg13g2_buf_1
Xbsht shrt shrti vdd 0 sg13g2_buf_1
Xbda8 da8 da8i vdd 0 sg13g2_buf_1

* the converter's front end: VREF decoupling, vcm_gen, both sides, the short
XDEC vref 0 ref_decap
XVCM vref vcm 0 vcm_gen
Vin vins 0 0.5
Rin vins vin 500

* one side: VIN switch (off), VCM switch, array and drivers in the sample state, comparator input
* (30 fF stand-in) and the top-plate wiring estimate of the converter (15 fF)
.subckt side TOP VIN VCM VREF VDD CALS DA8
XSV VIN TOP 0 VDD 0 sample_sw
XSC VCM TOP CALS VDD 0 sample_sw
XDAC TOP PA8 PB8 PA7 PB7 PA6 PB6 PA5 PB5 PA4 PB4 PA3 PB3 PA2 PB2 PA1 PB1 PA0 PB0 0 cdac
XDRV VREF 0 VDD DA8 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0
+ PA8 PB8 PA7 PB7 PA6 PB6 PA5 PB5 PA4 PB4 PA3 PB3 PA2 PB2 PA1 PB1 PA0 PB0 bp_drv
XCMP TOP 0 cap_cmim w=4.42u l=4.42u
CW TOP 0 15f
.ends side

XP topp vin vcm vref vdd cals da8 side
XN topn vin vcm vref vdd cals da8 side
XSH topp topn shrt vdd 0 short_sw

.control
set num_threads=1
tran 1n 20u uic
linearize v(vref) v(vcm) v(topp) v(topn)
let dt = 1e-9
define at(vv, tt) vv[floor(tt / dt + 0.5)]
let tr = 100e-9
let tc0 = 17.6e-9 + 6 * 31.25e-9
let err = v(vcm) - v(vref) / 2
let bad = (time gt tr) * (abs(err) gt 0.05)
let tbad = vecmax(bad * time)
let settle = 0
if tbad gt tr
  let settle = 1e6 * (tbad - tr)
end
let n = length(err)
if abs(err[n - 1]) gt 0.05
  echo "error: VCM not within 50 mV of VREF/2 by the end of the run"
  quit 1
end
let erel = 1000 * at(err, tr + 40e-9)
let pv = (at(v(topp), tc0 - 1e-9) + at(v(topn), tc0 - 1e-9)) / 2
let ecal = 1000 * at(err, tc0 + 3 * 31.25e-9)
let calcm = (at(v(topp), tc0 + 6 * 31.25e-9 - 1e-9) + at(v(topn), tc0 + 6 * 31.25e-9 - 1e-9)) / 2
echo "vcm_settle_us = $&settle"
echo "vcm_err_rel_mv = $&erel"
echo "plate_v = $&pv"
echo "vcm_err_cal_mv = $&ecal"
echo "cal_cm_v = $&calcm"
.endc
.end
