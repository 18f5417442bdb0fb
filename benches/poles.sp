poles: small-signal parameters of the loop at one mode and load, and the band-edge poles they give
.include build/logic/stdcells.spice
.include circuits/ldo_core.spice
.include circuits/ldo_erramp.spice
.include circuits/ldo_pass.spice
.include circuits/ldo_miller.spice
.include circuits/ldo_ffgm.spice
.include circuits/ldo_sense.spice
.include circuits/ldo_divider.spice
.include circuits/ldo_softstart.spice
.include circuits/ldo_bias.spice
.include benches/lib/run_mode.spice
.include benches/lib/sources.spice

* Device probes need the schematic: run with signoff sim --schematic (make poles).
* The loop is closed; the operating point is that of the stb bench at the same mode and load.

vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode={sweep_mode} level={vdd}
.param sweep_mode=1

xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
iload vout 0 {iload}

* The output held at AC ground by a large ideal capacitor (open at DC, so the operating point
* is the loop's own), and a test current into GATE: the gate node's impedance with the loop
* broken at VOUT, which gives Re and the gate pole in the mode's own configuration.
chold vout 0 1
igate 0 gate dc 0 ac 1

.control
set num_threads=1
op
* pass array: fifteen equal devices
let gmp = 15*@n.xdut.xpass.xp01.nsg13_lv_pmos[gm]
let gdsp = 15*@n.xdut.xpass.xp01.nsg13_lv_pmos[gds]
let cgp = 15*@n.xdut.xpass.xp01.nsg13_lv_pmos[cgg]
let idp = 15*@n.xdut.xpass.xp01.nsg13_lv_pmos[ids]
* amplifier: pair device gm times the mirror ratio (1, or 4 with HI)
let gm1 = @n.xdut.xea.xm1.nsg13_lv_nmos[gm]
let nratio = 1 + 3*(v(hi) gt v(vin)/2)
let gmea = gm1*nratio
* amplifier output conductance: the source-side units that carry current and the cascoded sink
let go_src = @n.xdut.xea.xpo0.nsg13_lv_pmos[gds] + (nratio - 1)*@n.xdut.xea.xpo1.nsg13_lv_pmos[gds]
let go_snk = @n.xdut.xea.xnoc.nsg13_lv_nmos[gds]*@n.xdut.xea.xno.nsg13_lv_nmos[gds]/@n.xdut.xea.xnoc.nsg13_lv_nmos[gm]
let re = 1/(go_src + go_snk)
* feed-forward pair
let gmf = @n.xdut.xff.xm1.nsg13_lv_nmos[gm]
* divider ratio of the setting
let beta = (v(vsel) gt v(vin)/2) ? 0.7778 : 0.875
* the stb bench loads the output with a current source, so only the pass and the divider (90 kOhm)
let gout = gdsp + 1/90k
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(gate)"
let idp_ua = idp*1e6
let gmp_ms = gmp*1e3
let gdsp_us = gdsp*1e6
let cgp_pf = cgp*1e12
let gmea_us = gmea*1e6
let re_mohm = re/1e6
let aea = gmea*re
let gmf_us = gmf*1e6
let gout_us = gout*1e6
echo "idp_ua = $&idp_ua"
echo "gmp_ms = $&gmp_ms"
echo "gdsp_us = $&gdsp_us"
echo "cgp_pf = $&cgp_pf"
echo "gmea_us = $&gmea_us"
echo "re_mohm = $&re_mohm"
echo "aea = $&aea"
echo "gmf_us = $&gmf_us"
echo "gout_us = $&gout_us"
echo "beta = $&beta"

* gate node impedance
ac dec 40 10 100meg
let zg = mag(v(gate))
meas ac zg_low find zg at=10
let zg_3db = zg_low/sqrt(2)
meas ac fg_hz when zg=zg_3db fall=1
let re_ac_mohm = zg_low/1e6
let cg_pf = 1e12/(2*pi*zg_low*fg_hz)
echo "re_ac_mohm = $&re_ac_mohm"
echo "fg_hz = $&fg_hz"
echo "cg_pf = $&cg_pf"
.endc
.end
