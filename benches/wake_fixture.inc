* wake_fixture: comp_core as in comp_fixture, with VDD and IBIAS rising from zero in 50 ns
* comparator first, so that its mismatch draw does not move with the bench
xdut vdd 0 ibias clk inp inn t0 t1 t2 t3 t4 t5 cal dec comp_core

* supplies and bias
vdd vdd 0 pwl(0 0 50n {vdd})
vddb vddb 0 pwl(0 0 50n {vdd})
ib vddb ibias pwl(0 0 50n {ibias})

* clock
vclk clk0 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
xclk clk clk0 vddb 0 sg13g2_buf_4

* inputs on the top plates' capacitance
rp inpa inp 500
rn inna inn 500
xcp inp 0 cap_cmim w=45.087u l=45.087u
xcn inn 0 cap_cmim w=45.087u l=45.087u

* load of dec, the logic's input cell
xld decb dec vddb 0 sg13g2_buf_1
