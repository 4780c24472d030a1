* bp_drv: bottom-plate driver bank for one side of the CDAC (arnica-sar). Hand-written.
* 18 drivers, one per bit half: DXk (logic level, VDD domain) high puts plate PXk at VREF, low at
* VSS. Each is two inverters: the first on VDD, the last on VREF, so the plate swings exactly
* 0..VREF and the reference's charge is what the array draws. The last PMOS has its source on
* VREF (1.0 V) and its gate driven 0..VDD (1.08-1.32 V): off with VSG <= -0.08 V, on with
* VSG = 1.0 V; its n-well sits on VREF too. Sizes scale with the half's capacitance so that every
* plate settled with a time constant near 0.6 ns at ss_cold (worst: VSG 1.0 V, VGS 1.08 V) on the
* first array (C_T = 2.18 pF); the array is now 1.4 x that, so near 0.85 ns: a b8 step of 128 LSB
* at the top plate is within 0.01 LSB after 12 ns, inside the 15.6 ns half clock.
* The smaller halves take minimum devices (0.15 um NMOS, 0.3 um PMOS), already faster than needed.
* Load per half: C_k (C_T - C_k) / C_T with C_T = 3.06 pF.
.subckt bp_drv VREF VSS VDD DA8 DB8 DA7 DB7 DA6 DB6 DA5 DB5 DA4 DB4 DA3 DB3 DA2 DB2 DA1 DB1 DA0 DB0
+ PA8 PB8 PA7 PB7 PA6 PB6 PA5 PB5 PA4 PB4 PA3 PB3 PA2 PB2 PA1 PB1 PA0 PB0
* b8 half, 764 fF (about 0.57 pF seen through the rest of the array): PMOS 1.4 kohm from
* VREF, NMOS 0.9 kohm at ss_cold, tau 0.8 / 0.5 ns; 19 tau in the 15.6 ns half clock
* first stage: drives the 3 um of last-stage gate (about 6 fF) in tens of ps
XFA8P NA8 DA8 VDD VDD sg13_lv_pmos w=1u l=0.13u
XFA8N NA8 DA8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLA8P PA8 NA8 VREF VREF sg13_lv_pmos w=2u l=0.13u
XLA8N PA8 NA8 VSS VSS sg13_lv_nmos w=1u l=0.13u
XFB8P NB8 DB8 VDD VDD sg13_lv_pmos w=1u l=0.13u
XFB8N NB8 DB8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLB8P PB8 NB8 VREF VREF sg13_lv_pmos w=2u l=0.13u
XLB8N PB8 NB8 VSS VSS sg13_lv_nmos w=1u l=0.13u
* b7 half, 382 fF (0.33 pF seen): half the b8 driver, about the same tau
XFA7P NA7 DA7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XFA7N NA7 DA7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLA7P PA7 NA7 VREF VREF sg13_lv_pmos w=1u l=0.13u
XLA7N PA7 NA7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XFB7P NB7 DB7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XFB7N NB7 DB7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLB7P PB7 NB7 VREF VREF sg13_lv_pmos w=1u l=0.13u
XLB7N PB7 NB7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* b6 half, 191 fF (0.18 pF seen): PMOS 5.7 kohm, tau 1.0 ns
XFA6P NA6 DA6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA6N NA6 DA6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA6P PA6 NA6 VREF VREF sg13_lv_pmos w=0.5u l=0.13u
XLA6N PA6 NA6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFB6P NB6 DB6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB6N NB6 DB6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB6P PB6 NB6 VREF VREF sg13_lv_pmos w=0.5u l=0.13u
XLB6N PB6 NB6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* b5 half, 96 fF: minimum devices, PMOS 9.5 kohm, tau 0.9 ns
XFA5P NA5 DA5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA5N NA5 DA5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA5P PA5 NA5 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA5N PA5 NA5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB5P NB5 DB5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB5N NB5 DB5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB5P PB5 NB5 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB5N PB5 NB5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* b4 half, 48 fF: minimum devices, tau 0.45 ns
XFA4P NA4 DA4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA4N NA4 DA4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA4P PA4 NA4 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA4N PA4 NA4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB4P NB4 DB4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB4N NB4 DB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB4P PB4 NB4 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB4N PB4 NB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* b3 half, 17 fF: minimum devices
XFA3P NA3 DA3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA3N NA3 DA3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA3P PA3 NA3 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA3N PA3 NA3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB3P NB3 DB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB3N NB3 DB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB3P PB3 NB3 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB3N PB3 NB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* b2 half, 8.5 fF: minimum devices
XFA2P NA2 DA2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA2N NA2 DA2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA2P PA2 NA2 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA2N PA2 NA2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB2P NB2 DB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB2N NB2 DB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB2P PB2 NB2 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB2N PB2 NB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* b1 half, 4.3 fF: minimum devices
XFA1P NA1 DA1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA1N NA1 DA1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA1P PA1 NA1 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA1N PA1 NA1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB1P NB1 DB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB1N NB1 DB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB1P PB1 NB1 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB1N PB1 NB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* b0 half, 2.1 fF: minimum devices
XFA0P NA0 DA0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFA0N NA0 DA0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLA0P PA0 NA0 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLA0N PA0 NA0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFB0P NB0 DB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFB0N NB0 DB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB0P PB0 NB0 VREF VREF sg13_lv_pmos w=0.3u l=0.13u
XLB0N PB0 NB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends bp_drv
