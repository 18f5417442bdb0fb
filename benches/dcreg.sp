dcreg: output error at a load, supply, setting and mode

* Give every node 1 TOhm to ground, because the idle comparator tap string in ldo_sense carries no
* current and made the operating point singular in one mismatch sample at ss_cold.
.option rshunt=1e12

* Start the operating point with gmin stepping, skipping the plain Newton try, because one mismatch
* sample at tt (feed-forward mode, 1.32 V, 0.9 V, no load) otherwise failed gmin and source stepping,
* and ngspice's transient fallback then ran past the time-out.
.option noopiter

.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* supply, bias and reference
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* setting and mode
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={mode} level={vdd}
vset vset 0 {0.8 + 0.1*vsel}

* regulator and load
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
iload vout 0 {iload}
cdecap vout 0 1n

.control
set num_threads=1
save v(vout) v(vset) v(gate)
op
let error = 100*(v(vout) - v(vset))/v(vset)
let vgate = v(gate)
echo "error_pct = $&error"
echo "vout_v = $&v(vout)"
echo "gate_v = $&vgate"
.endc
.end
