* vcm_gen: VCM = VREF/2 for the calibration sample (arnica-sar). Hand-written.
* Two equal rppd resistors from VREF to VSS, the tap decoupled by MIM. Only the calibration uses
* VCM: for three cycles after reset the VCM switches put it on both top plates (about 4.4 pF).
* Power: 2 x 150 kohm from 1.0 V is 3.3 uA, 3.3 uW (3.0-3.7 uW over the res corners; budget 5 uW).
* The divider alone cannot refill the plates in three cycles (Thevenin 75 kohm), so the decap
* supplies their charge: with 20 pF a plate pair that starts 0.1 V from VCM pulls it by
* 4.4 / 24.4 x 0.1 V = 18 mV, well inside the +-50 mV that keeps the calibration's comparator
* common mode in 0.70-0.80 V. Ratio error of the divider: rppd matching, about 0.3 % (1.5 mV).
.subckt vcm_gen VREF VCM VSS
* rppd 0.5 um wide, 10 segments of 28.5 um (9 bends): 260 ohm/sq x 577 sq = 150 kohm each.
* Both halves identical, so VCM = VREF/2 at every res corner.
XRT VREF VCM VSS rppd w=0.5u l=28.5u b=9
XRB VCM VSS VSS rppd w=0.5u l=28.5u b=9
* decoupling: 16 plates of 29 um x 29 um, 1.27 pF each, 20.3 pF (13,500 um2 of MIM, which can sit
* over the drivers and logic)
* separate instances (no m=), one per plate
XCV0 VCM VSS cap_cmim w=29u l=29u
XCV1 VCM VSS cap_cmim w=29u l=29u
XCV2 VCM VSS cap_cmim w=29u l=29u
XCV3 VCM VSS cap_cmim w=29u l=29u
XCV4 VCM VSS cap_cmim w=29u l=29u
XCV5 VCM VSS cap_cmim w=29u l=29u
XCV6 VCM VSS cap_cmim w=29u l=29u
XCV7 VCM VSS cap_cmim w=29u l=29u
XCV8 VCM VSS cap_cmim w=29u l=29u
XCV9 VCM VSS cap_cmim w=29u l=29u
XCV10 VCM VSS cap_cmim w=29u l=29u
XCV11 VCM VSS cap_cmim w=29u l=29u
XCV12 VCM VSS cap_cmim w=29u l=29u
XCV13 VCM VSS cap_cmim w=29u l=29u
XCV14 VCM VSS cap_cmim w=29u l=29u
XCV15 VCM VSS cap_cmim w=29u l=29u
.ends vcm_gen
