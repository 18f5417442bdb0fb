ilim_dc: output current at the limit with VOUT held, in a forced mode, 0.9 V setting

* Give every node 1 TOhm to ground and start with gmin stepping, as dcreg does.
.option rshunt=1e12
.option noopiter

.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* supply, bias and reference
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* 0.9 V setting and mode
.param lim_mode=2
vvsel vsel_s 0 {vdd}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={lim_mode} level={vdd}

* regulator with its output held
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
vhold vout 0 0

.control
set num_threads=1
option method=gear reltol=1e-4

* output current at each held level; 0.864 V is the lower edge of the 4% window at 0.9 V
alter vhold dc = 0
op
let iout = 1e3*i(vhold)
let isup = -1e3*i(vsup)
echo "ilim_0mv_ma = $&iout"
echo "supply_0mv_ma = $&isup"
alter vhold dc = 0.45
op
let iout = 1e3*i(vhold)
let isup = -1e3*i(vsup)
echo "ilim_450mv_ma = $&iout"
echo "supply_450mv_ma = $&isup"
alter vhold dc = 0.864
op
let iout = 1e3*i(vhold)
let isup = -1e3*i(vsup)
echo "ilim_864mv_ma = $&iout"
echo "supply_864mv_ma = $&isup"
.endc
.end
