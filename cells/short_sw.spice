* short_sw: plain CMOS gate between the two top plates (arnica-sar). Hand-written. EN high = on.
* On through every calibration decision: after the VCM sample the plates float together, so switch
* leakage at 125 C cannot build a differential (architecture, R8). It only has to hold two equal
* plates equal, not to move charge quickly: after the +VREF/4 lift both plates sit near 0.75 V,
* where at ss_cold the NMOS has VGS = 0.33 V (off) and the PMOS carries it (VSG = 0.75 V).
* Off in conversion, where a plate lifted to 1.25 V at full scale sits above VDD (1.08 V at the
* slow corners): the PMOS then conducts from that plate with VSG = 0.17 V, so it is kept small
* and stacked (two in series leak 30 % less than one device of the same on-resistance).
.subckt short_sw A B EN VDD VSS
* local inverter for the PMOS gate (minimum)
XIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NMOS 1 um: carries the short where the plates sit low (0.9 kohm at 0 V), off near 0.75 V at
* ss_cold; off, it leaks a few pA between plates at 0.25 and 1.25 V at 125 C
XMN A EN B VSS sg13_lv_nmos w=1u l=0.13u
* PMOS: two 1 um devices in series, 18 kohm at 0.75 V, ss_cold: with C_T/2 = 1.5 pF a 28 ns time
* constant, so a decision's kickback residue falls to about a third (ss_cold) by the next
* decision; the adc bench shows whether that costs calibration accuracy (os_cal_lsb). Off, from a
* plate at 1.25 V to one at 0.25 V, they leak 7 nA at ss_hot (one 0.5 um device: 11 nA, 19 kohm).
XMPA A ENB M VDD sg13_lv_pmos w=1u l=0.13u
XMPB M ENB B VDD sg13_lv_pmos w=1u l=0.13u
.ends short_sw
