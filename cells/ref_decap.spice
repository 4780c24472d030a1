* ref_decap: on-chip decoupling of VREF (arnica-sar). Hand-written. MIM, VREF on PLUS.
* The largest charge one decision draws from VREF is the common-mode lift: both b8 a-halves
* (546 fF each) rise to VREF while the plates already at VREF give part back: 0.52 pC net
* (ff_cold, measured). The comparator decides 15.6 ns after the plates switch, so only what is
* left of the VREF disturbance then matters. Through the bench's 10 ohm the reference recovers
* with a time constant of 10 ohm x C (0.05 ns here) behind the drivers' own 0.6 ns: at the
* decision instant VREF is within 1e-3 LSB of its value with or without this capacitor, and
* the 10 ohm alone limits the peak dip to 4.8 mV. The capacitor is sized for the package, which
* the bench leaves out: with a bond wire of about 2 nH (estimate) in series with the 10 ohm and no
* decoupling, the lift rings VREF down by 34 mV; 5 pF holds the dip to 10 mV, critically damped
* (overshoot 0.04 mV), still within 1e-3 LSB at the decision instant.
* vcm_gen loads VREF too: its decoupling to VREF, in series with that to VSS, adds about 53 pF at
* high frequency, which the figures above leave out.
* 4 plates of 29 um x 29 um, 1.27 pF each: 5.1 pF, 3,360 um2 of MIM (over the drivers).
.subckt ref_decap VREF VSS
* separate instances (no m=), one per plate
XCR0 VREF VSS cap_cmim w=29u l=29u
XCR1 VREF VSS cap_cmim w=29u l=29u
XCR2 VREF VSS cap_cmim w=29u l=29u
XCR3 VREF VSS cap_cmim w=29u l=29u
.ends ref_decap
