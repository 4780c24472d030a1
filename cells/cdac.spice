* cdac: one side of the binary, top-plate-sampled capacitive DAC (arnica-sar). Hand-written.
* Bit k is split into two equal halves Ak, Bk of 2^k/2 unit capacitors each (b8: 128 + 128 ...
* b0: 0.5 + 0.5), plus a one-unit dummy to VSS: 512 Cu in all. PLUS (Metal3, top plate) is TOP;
* MINUS (bottom plate, the one with the substrate parasitic) is the driven bottom plate.
*
* Unit: cap_cmim is 1.5 fF/um2 of area plus 40 aF/um of perimeter (CJSW). Cu = 5.970 fF, 1.4 x
* twice the smallest plate (MIM.a, 1.14 um, 2.132 fF): the top plate carries about 39 fF of
* switch, comparator and wiring parasitic, which shrinks every DAC step by C_T / (C_T + Cp) and
* so raises the converter's gain; with twice the smallest plate (C_T = 2.18 pF) that was +1.8 %,
* 8.7 LSB of code error at 0.9 V (design notes), and C_T = 512 Cu = 3.056 pF a side brings it to
* about 1.3 %. The b0 halves are one plate each, 1.3583 um square (2.985 fF = Cu / 2).
* A unit plate of Cu is s x s with s = 1.9423 um (1.5 s^2 + 0.16 s = 5.970 fF).
* A half of n units is drawn as n unit plates in the common-centroid array, so its area AND its
* perimeter are n times the unit's. Each half is one instance (its mismatch, 1 %/sqrt(area), is
* that of the whole array) whose w, l give exactly that area and perimeter:
*   w = s (n - sqrt(n^2 - n)),  l = s (n + sqrt(n^2 - n))   (w l = n s^2, 2 (w + l) = 4 n s).
* w and l are therefore the array's equivalent, not one drawn plate (values computed from these
* two lines and typed in). With the fringe in proportion, the binary ratios hold at every cap
* corner (the area term moves +-10 %, the fringe does not); only the b0 halves (one plate each)
* keep a fringe share of 7.3 % against the unit's 5.2 %, an error of 0.1 % of Cu at cap_wcs.
.subckt cdac TOP A8 B8 A7 B7 A6 B6 A5 B5 A4 B4 A3 B3 A2 B2 A1 B1 A0 B0 VSS
* b8: 128 Cu a half (764.1 fF): switched for the +VREF/4 common-mode lift and for D9
XC8A TOP A8 cap_cmim w=0.97306u l=496.2574u
XC8B TOP B8 cap_cmim w=0.97306u l=496.2574u
* b7: 64 Cu a half (382.1 fF)
XC7A TOP A7 cap_cmim w=0.97498u l=247.6402u
XC7B TOP B7 cap_cmim w=0.97498u l=247.6402u
* b6: 32 Cu a half (191.0 fF)
XC6A TOP A6 cap_cmim w=0.97886u l=123.3287u
XC6B TOP B6 cap_cmim w=0.97886u l=123.3287u
* b5: 16 Cu a half (95.5 fF)
XC5A TOP A5 cap_cmim w=0.98682u l=61.1670u
XC5B TOP B5 cap_cmim w=0.98682u l=61.1670u
* b4: 8 Cu a half (47.8 fF)
XC4A TOP A4 cap_cmim w=1.00356u l=30.0733u
XC4B TOP B4 cap_cmim w=1.00356u l=30.0733u
* b3: 4 Cu a half (23.9 fF)
XC3A TOP A3 cap_cmim w=1.04088u l=14.4976u
XC3B TOP B3 cap_cmim w=1.04088u l=14.4976u
* b2: 2 Cu a half (11.9 fF)
XC2A TOP A2 cap_cmim w=1.13778u l=6.6314u
XC2B TOP B2 cap_cmim w=1.13778u l=6.6314u
* b1: 1 Cu a half (6.0 fF): one unit plate
XC1A TOP A1 cap_cmim w=1.94231u l=1.9423u
XC1B TOP B1 cap_cmim w=1.94231u l=1.9423u
* b0: 0.5 Cu a half (2.985 fF): one plate each
XC0A TOP A0 cap_cmim w=1.3583u l=1.3583u
XC0B TOP B0 cap_cmim w=1.3583u l=1.3583u
* dummy: 1 Cu to VSS, so that the array is 512 Cu and b8 weighs exactly C_T/4 a half
XCD TOP VSS cap_cmim w=1.94231u l=1.94231u
.ends cdac
