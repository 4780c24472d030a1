* prech_drv: precharge driver of one integrating node (arnica-sar comparator core). Hand-written.
* A current-starved inverter followed by a full-swing inverter on VDD. While CLK is low the
* starved node S sits at VDD and PCH is low (precharge switch on). At CLK rise the clocked NMOS
* at ground closes and the starving legs (trim_idac, drains on S, sources on K) discharge S; when
* S falls to the trip level of the output inverter, PCH rises and releases the precharge switch.
* Release delay t = C_S (VDD - V_trip) / I_legs. The clocked NMOS sits at ground, under the legs,
* so no node at 0 V shares charge with S at CLK rise (architecture, R4). Paths A and B are two
* instances of this cell, each with its own trim_idac.
.subckt prech_drv VDD VSS CLK S K PCH
* precharge of S: restores 0.2 pF to VDD well inside the 15.6 ns low half
XMPS S CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
* clocked NMOS at ground: wide, so that K stays within a few mV of VSS at 65 uA and the legs keep
* their mirror ratio
XMNK K CLK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
* starved-node capacitance: 116 fF of MIM; with the legs' drains and the inverter it sets the
* release delay t0 near 2.9 ns at code 0 (tt), for a reach near +-30 mV, and moves
* Q_S >= 0.12 pC so that the release jitter stays small (architecture, noise budget)
XCS S VSS cap_cmim w=8.8u l=8.8u
* output inverter: strong NMOS, weak PMOS, so that it trips near an NMOS threshold like the latch
* trigger it has to track (not VDD/2)
XMIN PCH S VSS VSS sg13_lv_nmos w=2u l=0.13u
XMIP PCH S VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends prech_drv
