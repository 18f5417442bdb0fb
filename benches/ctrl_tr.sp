ldo_ctrl start-up logic at transistor level

* CMP rises 125 ns into SENSE, as the comparator does with 1 nF
.param tcmp = 3u

* Gear with a tight reltol, and 10 fF on every node
* Trapezoidal runs stopped with 'timestep too small' at a clock edge at every corner. Gear with
* 1 fF still stopped at ss_cold, and with 3 fF at ff_hot. 10 fF, about one short wire, lets every
* corner run and only slows the cells, which have 250 ns to settle.
* 1 TOhm from every node to ground, as in stb and dcreg: with T2 = 27 the synthesised netlist at tt
* stopped at 1.63 us with 'timestep too small' at clk without it; with it tt, ss_cold and ff_hot latch Miller.
.option method=gear reltol=1e-4 cshunt=1e-14 rshunt=1e12

.include build/logic/stdcells.spice
.include build/logic/ldo_ctrl.spice

* Supply and logic inputs through kit inverters
Vin vin 0 {vdd}
Vclk clk_b 0 pulse({vdd} 0 {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
Vrst rst_b 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
Vcmp cmp_b 0 pwl(0 {vdd} {tcmp} {vdd} {tcmp+2n} 0)
Xclk clk clk_b vin 0 sg13g2_inv_1
Xrst rst_n rst_b vin 0 sg13g2_inv_1
Xcmp cmp cmp_b vin 0 sg13g2_inv_1

Xdut vin 0 clk rst_n cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ready mode1 mode0 ldo_ctrl

.control
set num_threads=1
save vin loop_en mode1 mode0

* Hold the step under 5 ns
* With READY's 200-cycle wait the synthesised netlist at tt stopped at 2.63 us with 'timestep too
* small' at rst_n. A 5 ns limit, short against the 250 ns clock, lets all three corners latch Miller.
tran 25n 4.5u 0 5n
rusage totaltime

* Mode 50 ns after the loop is enabled
* A logic low may read a few nV below zero, so the mode is computed only once the latch is found.
let latch_s = -1
let mode = -1
meas tran supply find v(vin) at=0.4u
let half = supply / 2
meas tran latch_s when v(loop_en)=$&half rise=1
if latch_s gt 0
  let sample = latch_s + 50n
  meas tran m1 find v(mode1) at=$&sample
  meas tran m0 find v(mode0) at=$&sample
  let mode = 2 * (m1 gt half) + (m0 gt half)
end
let latch_us = latch_s * 1e6
echo "mode = $&mode"
echo "latch_us = $&latch_us"
.endc

.end
