stb: loop gain broken at the pass gate, in the mode that start-up picks for the capacitor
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
.include build/logic/mode_bounds.spice

* supply, bias and reference
vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* setting, and the mode that start-up latches for this capacitor
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={sweep_mode >= 0 ? sweep_mode : latched_mode(cout)} level={vdd}

* A sweep forces the mode here, and the locked rows leave it to the capacitor.
.param sweep_mode=-1

* regulator, loop broken between GATE and the pass gate
xdut vin 0 vout vref ibias vsel gate gatep cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
vprobe gate gatep dc 0 ac 0
iprobe 0 gate dc 0 ac 0
iload vout 0 {iload}
xcout vout 0 bench_cout cout={cout}

* 1 TOhm from every node to ground, as in dcreg: in the extracted core the disabled blocks' internal
* nodes float, and without it the operating point at ff_hot in Miller mode at 10 mA took gmin and
* source stepping twice and ran past the time-out. At 1e-12 S it moves no margin.
.option rshunt=1e12

* Start the operating point with gmin stepping, skipping the plain Newton try, because at ss_cold,
* 4.7 uF and 1 mA it otherwise came from ngspice's transient fallback, which may leave a node unsettled.
.option noopiter

.control
set num_threads=1
save v(gate) i(vprobe)

* inject voltage, then current (Tian)
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg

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
let pm = min(pm_first, pm_last)
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf_first"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
