* vcm_gen: VCM = VREF/2 for the calibration sample (arnica-sar). Hand-written.
* Two equal rppd resistors from VREF to VSS, and equal decoupling from the tap to VREF and to VSS
* (about 100 pF each, 210 pF in all), so the divider is compensated: VCM follows VREF/2 through a
* power-up ramp at once instead of charging with 75 kohm x 210 pF (16 us). Only the calibration
* uses VCM: for three cycles after reset the VCM switches put it on both top plates (6.3 pF with
* their parasitics), too short for the divider to refill them, so the decoupling supplies their
* charge. The share is about 3 % of the plates' distance from VCM: 5-8 mV over the corners from
* plates at 0.25 V, where a power-up leaves them, so the calibration decides within 8 mV of the
* conversions' mid-scale common mode (samp bench). Power: 2 x 150 kohm from 1.0 V, 3.4 uW at tt
* and 3.0-3.9 uW over the corners (samp bench; budget 5 uW).
.subckt vcm_gen VREF VCM VSS
* rppd 0.5 um wide, 10 segments of 28.5 um (9 bends): 260 ohm/sq x 577 sq = 150 kohm each.
* Both halves identical, so VCM = VREF/2 at every res corner.
XRT VREF VCM VSS rppd w=0.5u l=28.5u b=9
XRB VCM VSS VSS rppd w=0.5u l=28.5u b=9

* MIM, 8 plates to VREF and 8 to VSS
* 29 um x 29 um, 1.27 pF each (13,500 um2 in all, stacked over the MOS capacitors)
XCT0 VCM VREF cap_cmim w=29u l=29u
XCT1 VCM VREF cap_cmim w=29u l=29u
XCT2 VCM VREF cap_cmim w=29u l=29u
XCT3 VCM VREF cap_cmim w=29u l=29u
XCT4 VCM VREF cap_cmim w=29u l=29u
XCT5 VCM VREF cap_cmim w=29u l=29u
XCT6 VCM VREF cap_cmim w=29u l=29u
XCT7 VCM VREF cap_cmim w=29u l=29u
XCB0 VCM VSS cap_cmim w=29u l=29u
XCB1 VCM VSS cap_cmim w=29u l=29u
XCB2 VCM VSS cap_cmim w=29u l=29u
XCB3 VCM VSS cap_cmim w=29u l=29u
XCB4 VCM VSS cap_cmim w=29u l=29u
XCB5 VCM VSS cap_cmim w=29u l=29u
XCB6 VCM VSS cap_cmim w=29u l=29u
XCB7 VCM VSS cap_cmim w=29u l=29u

* NMOS in inversion, 11 fF/um2 at VGS = 0.5 V (L = 10 um, where Vth is low). Their gate
* leakage moves VCM by at most +1.1 mV (ff_cold).
* 6,800 um2 from VCM to VSS, about 75 pF
XMB VSS VCM VSS VSS sg13_lv_nmos w=680u l=10u ng=34
* The one to VREF is a third larger: its channel sits at VCM, so body effect thins its inversion
* layer and its channel-to-substrate capacitance loads VCM. So sized, VCM is within -4 to +9 mV
* of VREF/2 at the end of a 100 ns VREF ramp over the corners (powerup bench).
XMT VCM VREF VCM VSS sg13_lv_nmos w=910u l=10u ng=35
.ends vcm_gen
