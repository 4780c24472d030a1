* cdac: one side of the binary, top-plate-sampled capacitive DAC (arnica-sar). Hand-written.
* Bit k is split into two equal halves Ak, Bk of 2^k/2 unit capacitors each (b8: 128 + 128 ...
* b0: 0.5 + 0.5), plus a one-unit dummy to VSS: 512 Cu in all. PLUS (Metal3, top plate) is TOP;
* MINUS (bottom plate, the one with the substrate parasitic) is the driven bottom plate.
*
* Unit: cap_cmim is 1.5 fF/um2 of area plus 40 aF/um of perimeter (CJSW). The smallest plate
* (MIM.a, 1.14 um x 1.14 um) is 1.949 + 0.182 = 2.132 fF; the b0 halves are that plate, so
* Cu = 2 x 2.132 = 4.264 fF (>= 2 x the smallest cmim, counting its fringe) and
* C_T = 512 Cu = 2.183 pF a side.
* A unit plate of the same Cu is s x s with s = 1.6335 um (1.5 s^2 + 0.16 s = 4.264 fF).
* A half of n units is drawn as n unit plates in the common-centroid array, so its area AND its
* perimeter are n times the unit's. Each half is one instance (its mismatch, 1 %/sqrt(area), is
* that of the whole array) whose w, l give exactly that area and perimeter:
*   w = s (n - sqrt(n^2 - n)),  l = s (n + sqrt(n^2 - n))   (w l = n s^2, 2 (w + l) = 4 n s).
* w and l are therefore the array's equivalent, not one drawn plate. With the fringe in proportion,
* the binary ratios hold at every cap corner (the area term moves +-10 %, the fringe does not);
* only the b0 halves (one plate each) keep a fringe share of 8.6 % against the unit's 6.1 %, an
* error of 0.12 % of Cu at cap_wcs.
.subckt cdac TOP A8 B8 A7 B7 A6 B6 A5 B5 A4 B4 A3 B3 A2 B2 A1 B1 A0 B0 VSS
* b8: 128 Cu a half (545.7 fF): switched for the +VREF/4 common-mode lift and for D9
XC8A TOP A8 cap_cmim w=0.81833u l=417.3449u
XC8B TOP B8 cap_cmim w=0.81833u l=417.3449u
* b7: 64 Cu a half (272.9 fF)
XC7A TOP A7 cap_cmim w=0.81994u l=208.2617u
XC7B TOP B7 cap_cmim w=0.81994u l=208.2617u
* b6: 32 Cu a half (136.4 fF)
XC6A TOP A6 cap_cmim w=0.82321u l=103.7176u
XC6B TOP B6 cap_cmim w=0.82321u l=103.7176u
* b5: 16 Cu a half (68.2 fF)
XC5A TOP A5 cap_cmim w=0.82991u l=51.44049u
XC5B TOP B5 cap_cmim w=0.82991u l=51.44049u
* b4: 8 Cu a half (34.1 fF)
XC4A TOP A4 cap_cmim w=0.84399u l=25.29143u
XC4B TOP B4 cap_cmim w=0.84399u l=25.29143u
* b3: 4 Cu a half (17.1 fF)
XC3A TOP A3 cap_cmim w=0.87537u l=12.19243u
XC3B TOP B3 cap_cmim w=0.87537u l=12.19243u
* b2: 2 Cu a half (8.53 fF)
XC2A TOP A2 cap_cmim w=0.95686u l=5.57694u
XC2B TOP B2 cap_cmim w=0.95686u l=5.57694u
* b1: 1 Cu a half (4.264 fF): one unit plate
XC1A TOP A1 cap_cmim w=1.63345u l=1.63345u
XC1B TOP B1 cap_cmim w=1.63345u l=1.63345u
* b0: 0.5 Cu a half (2.132 fF): the smallest plate MIM.a allows, which sets Cu
XC0A TOP A0 cap_cmim w=1.14u l=1.14u
XC0B TOP B0 cap_cmim w=1.14u l=1.14u
* dummy: 1 Cu to VSS, so that the array is 512 Cu and b8 weighs exactly C_T/4 a half
XCD TOP VSS cap_cmim w=1.63345u l=1.63345u
.ends cdac
