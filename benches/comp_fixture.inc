* comp_fixture: the bench around comp_core for the comp and trim benches. Hand-written.
* Included by the decks that tools/comp_bench.py writes; comp_core is the first instance.
* The inputs see the top plates: 3.06 pF each (the CDAC's C_T, kit MIM), fed through 500 ohm from
* the bench's input nodes inpa, inna (which the deck drives), so kickback acts on the real plate
* capacitance. CLK comes through a kit buffer on the bench's own supply vddb; DEC drives a kit
* buffer, the logic's input cell. The trim code t0..t5 and CAL are driven by the deck.
xdut vdd 0 ibias clk inp inn t0 t1 t2 t3 t4 t5 cal dec comp_core
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias {ibias}
vclk clk0 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
xclk clk clk0 vddb 0 sg13g2_buf_4
rp inpa inp 500
rn inna inn 500
xcp inp 0 cap_cmim w=45.087u l=45.087u
xcn inn 0 cap_cmim w=45.087u l=45.087u
xld decb dec vddb 0 sg13g2_buf_1
