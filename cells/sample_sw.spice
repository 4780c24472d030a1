* sample_sw: sampling gate to a top plate, NMOS gate bootstrapped, small PMOS (arnica-sar).
* Hand-written. EN high = on. One gate with its own timing chain, as the sampling bench drives
* it; the converter uses sample_pair, two of these gates on one chain.
*
* Off (EN low): CB is held at VSS and CT at VDD, so the bootstrap capacitor CBOOT holds VDD;
* G is held at VSS through the cascode MN4.
* On (EN high): MN3A pulls X to CB, MP2 closes and puts CT on G; G lifts MNIN, which puts IN on
* CB, so CT and G ride at IN + about VDD and the main NMOS sees a VGS of about VDD whatever IN is.
* MP3 (gate G) and MN3B (gate G) make X follow CB while G is high and CT while G is low, so MP2
* never sees more than VDD between its terminals. Gate-source, gate-drain and capacitor pairs stay
* within VDD when settled, and within VDD + 0.08 V on the edges (ss_cold, a 1 V step through the
* 500 ohm source); G, CT and the well of MP1..MP3 reach IN + VDD (about 2.1 V) only against the
* substrate, as reverse-biased junctions, and the main NMOS's gate oxide sees G - channel = VDD.
* One exception, inherent in the cascode pull-down: at turn-off MN4 only starts to conduct once R
* has fallen to VDD - Vth (with body effect), while G still sits at IN + VDD and, through MP2, still
* carries CBOOT, so its drain-source reaches about IN + Vth (1.7 V at IN = 1.0 V) for a few tens of
* ps, while it carries little current. No slope of R brings it within VDD: a 0.3 um driver gives
* 1.61 V, a 0.15 um x 2 um one 1.43 V with twice the pedestal, so the fast pull-down is kept. Only
* a pull-down whose upper gate rises above VDD, or one that parts G from CT first, would remove it.
*
* Local timing from EN (own transistors, all on VDD), four inverter delays of margin each way:
*   ENd = EN through four inverters.
*   C  = EN and ENd  (rises late, falls early): connect CT to G (MN3A).
*   R  = EN or ENd   (rises early, falls late): source of the G pull-down MN4; R low = G at VSS.
*   RB2 = not R      (one inverter after R):    CB to VSS (MN1) and the PMOS gate.
* Turn on: R rises (G, CB released, PMOS on), then C rises (connect): no crowbar from CT.
* Turn off: C falls, then R falls (G pulled down: the sampling instant), then RB2 grounds CB after
* G is low, so MNIN is off before CB is grounded and IN is not disturbed at the sampling instant.
* The capacitor recharges through MP1 and MN1 in about 2 ns (any off time of one cycle suffices).
.subckt sample_sw IN OUT EN VDD VSS
* --- timing: minimum inverters, 20-40 ps a stage; they only load one another
XI1P ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P E2 ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI2N E2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI3P E3B E2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI3N E3B E2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI4P ENd E3B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XI4N ENd E3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NAND(EN, ENd) -> CN, inverter -> C (drives MN3A only)
XNAP1 CN EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAP2 CN ENd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNAN1 CN EN NA VSS sg13_lv_nmos w=0.5u l=0.13u
XNAN2 NA ENd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XICP C CN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XICN C CN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NOR(EN, ENd) -> RB, inverter -> R, inverter -> RB2
XNOP1 NO EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNOP2 RB ENd NO VDD sg13_lv_pmos w=1u l=0.13u
XNON1 RB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNON2 RB ENd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* R sinks the gate charge of G (about 25 fF from IN + VDD) through MN4: its NMOS is the strong one
XIRP R RB VDD VDD sg13_lv_pmos w=1u l=0.13u
XIRN R RB VSS VSS sg13_lv_nmos w=2u l=0.13u
XIBP RB2 R VDD VDD sg13_lv_pmos w=1u l=0.13u
XIBN RB2 R VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* --- bootstrap
* CBOOT 200 fF against the charge-sharing load of G and CT (main gate 8 um, MNIN, MN3B, MP1
* gates, junctions and the CT well, about 15 fF): VGS of the main NMOS about 0.93 VDD (1.01 V at
* ss_cold with IN = 1.0 V, 1.12 V at tt). PLUS on CT, the bottom plate (with its substrate
* parasitic) on CB, which IN or VSS drives.
XCBOOT CT CB cap_cmim w=11.5u l=11.5u
* MP1 recharges CT to VDD while G is low (3 kohm x 0.2 pF = 0.6 ns); off while G = CT. Well on CT.
XMP1 CT G VDD CT sg13_lv_pmos w=0.5u l=0.13u
* MP2 puts CT on G: 1 um charges G (25 fF) in well under 1 ns. Well on CT.
XMP2 G X CT CT sg13_lv_pmos w=1u l=0.13u
* MP3 pulls X to CT (MP2 off) once G is low. Weak (0.3 um), so MN3A wins at turn-on.
XMP3 X G CT CT sg13_lv_pmos w=0.3u l=0.13u
* MN3A starts the turn-on (pulls X to CB = 0 V); MN3B keeps X = CB = IN while G is high, since
* MN3A alone stops at VDD - Vth and would leave MP2 with more than VDD across it.
XMN3A X C CB VSS sg13_lv_nmos w=0.6u l=0.13u
XMN3B X G CB VSS sg13_lv_nmos w=0.3u l=0.13u
* MNIN puts IN on the bottom plate CB (a few fF of junction and plate parasitic to charge)
XMNIN CB G IN VSS sg13_lv_nmos w=1u l=0.13u
* MN1 holds CB at VSS while off
XMN1 CB RB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* MN4: cascode pull-down of G into R; gate on VDD, so it sees G - R <= IN <= VDD when on
XMN4 G VDD R VSS sg13_lv_nmos w=1u l=0.13u
* --- the switch
* Main NMOS: 8 um x 0.13 um, about 110-160 ohm at ss_cold (VGS ~ VDD, IN 0-1 V): with the 500 ohm
* source it settles 3.1 pF (tau 2 ns) to far below 0.1 LSB in the 156 ns track, and its Ron
* moves by ~50 ohm over the input range: tracking distortion -74 dBc single-ended, far lower in
* the differential pair. Short L: channel charge about 10 fC, nearly constant since VGS is, so
* the pedestal (-4 mV) is mostly common-mode and its signal-dependent part is -0.1 % of gain.
* ng=4 puts OUT on the two shared inner drains, so the top plate carries the smaller junction.
* L = 0.13 um also leaks least when off (longer L has the lower threshold in this kit).
XMS OUT G IN VSS sg13_lv_nmos w=8u l=0.13u ng=4
* Small PMOS: minimum useful width. It adds little conductance (its job is only the top of the
* range) and above VDD it leaks (a top plate lifted to 1.25 V sits 0.17 V over VDD at 1.08 V),
* so it takes the minimum width, 0.15 um (1.6 nA at ss_hot from a 1.25 V plate, where 0.5 um
* would leak 11 nA: the narrow device has the higher threshold); its gate follows RB2 (on with R).
XMPS OUT RB2 IN VDD sg13_lv_pmos w=0.15u l=0.13u
.ends sample_sw
