ilim_stb: current limit loop broken at the pass gate, output shorted or charging at the limit
.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include circuits/ldo_erramp.spice
.include circuits/ldo_pass.spice
.include circuits/ldo_ilim.spice
.include circuits/ldo_miller.spice
.include circuits/ldo_slew.spice
.include circuits/ldo_ffgm.spice
.include circuits/ldo_sense.spice
.include circuits/ldo_divider.spice
.include circuits/ldo_softstart.spice
.include circuits/ldo_bias.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* supply, bias and reference
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* 0.9 V setting and a forced mode
.param lim_mode=2 cout=100n vhold=0.45 rshort=0
vvsel vsel_s 0 {vdd}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={lim_mode} level={vdd}

* regulator, loop broken between GATE and the pass gate
xdut vin 0 vout_pin vref ibias vsel gate gatep cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
vprobe gate gatep dc 0 ac 0
iprobe 0 gate dc 0 ac 0
vout_meter vout_pin vout 0
xcout vout 0 bench_cout cout={cout}

* A short of rshort to ground, or else VOUT held at vhold through 1 GH, which takes the limit at DC
* and leaves the capacitor alone on VOUT at every frequency of the sweep, as while it charges.
rshort vout 0 {rshort > 0 ? rshort : 1e12}
lhold vout hold 1e9
rhold hold hold_s {rshort > 0 ? 1e12 : 1m}
vhold hold_s 0 {vhold}

.option rshunt=1e12
.option noopiter

.control
set num_threads=1
save v(gate) i(vprobe) v(vout) i(vout_meter) i(vsup)
op
let iout_ma = 1e3*i(vout_meter)
let vout_v = v(vout)
let supply_ma = -1e3*i(vsup)
echo "iout_ma = $&iout_ma"
echo "supply_ma = $&supply_ma"
echo "vout_v = $&vout_v"

* inject voltage, then current (Tian)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* combine the two runs
let v1 = ac1.v(gate)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(gate)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let turns = floor(loop_deg[0]/360 + 0.5)
let margin = 180 + loop_deg - 360*turns
settype decibel loop_db
meas ac ugf_first when loop_db=0 fall=1
meas ac ugf_last when loop_db=0 fall=last
meas ac pm_first find margin when loop_db=0 fall=1
meas ac pm_last find margin when loop_db=0 fall=last
meas ac dc_gain_db find loop_db at=10
let pm_first = pm_first - 360*floor((pm_first + 180)/360)
let pm_last = pm_last - 360*floor((pm_last + 180)/360)
let pm = min(pm_first, pm_last)
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_first"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
