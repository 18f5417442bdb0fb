poles: small-signal parameters of the loop at one mode and load, and the band-edge poles they give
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

* Device probes need the schematic: run with signoff sim --schematic (make poles).
* The loop is closed; the operating point is that of the stb bench at the same mode and load.

vsup vsrc 0 {vdd}
xsup vsrc vin bench_supply
xbias ibias vref_s 0 bench_bias ibias={ibias} vref={vref}
* an AC source in series with the reference, at 0 until the transconductance analysis
vrefac vref vref_s dc 0 ac 0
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
* PSP keeps the gate overlaps out of cgg, so they are added
let cgp = 15*(@n.xdut.xpass.xp01.nsg13_lv_pmos[cgg] + @n.xdut.xpass.xp01.nsg13_lv_pmos[cgdol] + @n.xdut.xpass.xp01.nsg13_lv_pmos[cgsol])
let idp = 15*@n.xdut.xpass.xp01.nsg13_lv_pmos[ids]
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
let gmf_us = gmf*1e6
let gout_us = gout*1e6
echo "idp_ua = $&idp_ua"
echo "gmp_ms = $&gmp_ms"
echo "gdsp_us = $&gdsp_us"
echo "cgp_pf = $&cgp_pf"
echo "gmf_us = $&gmf_us"
echo "gout_us = $&gout_us"
echo "beta = $&beta"

* gate node impedance, test current into GATE
ac dec 40 10 100meg
let zg = mag(v(gate))
meas ac zg_low find zg at=10
let zg_3db = zg_low/sqrt(2)
meas ac fg_hz when zg=zg_3db fall=1
* admittance Y = 1/Zg = 1/Re + s Cg + 1/(Rs + 1/(s Cs)), where Rs and Cs are the branch
* that the mode switches onto GATE: Rz and Cc in Miller mode, the lag-lead in feed-forward
* mode, none in none mode. At 10 MHz Cs is a short, so Re(Y) is 1/Rs and Im(Y) is w Cg;
* at 10 kHz Rs is small beside 1/(w Cs), so Im(Y) is w (Cg + Cs).
let yg = 1/v(gate)
let ygr = real(yg)
let ygi = imag(yg)
meas ac yr_hi find ygr at=10meg
meas ac yi_hi find ygi at=10meg
meas ac yi_lo find ygi at=10k
let re_ac_mohm = zg_low/1e6
let cg_pf = 1e12*yi_hi/(2*pi*10meg)
let rs_kohm = 1e-3/yr_hi
let cs_pf = 1e12*yi_lo/(2*pi*10k) - cg_pf
echo "re_ac_mohm = $&re_ac_mohm"
echo "fg_hz = $&fg_hz"
echo "cg_pf = $&cg_pf"
echo "rs_kohm = $&rs_kohm"
echo "cs_pf = $&cs_pf"
* kept as a variable, because the next analysis opens a new plot
set zgkeep = "$&zg_low"

* amplifier transconductance: a 1 V AC step on the reference with GATE's test current off,
* read as GATE's voltage over the gate impedance at 10 Hz, so that the mirror ratio, the
* degenerated low-level pair and the load-tracking tail are all in it
alter igate acmag=0
alter vrefac acmag=1
ac dec 10 10 100
let vg = mag(v(gate))
meas ac vg_low find vg at=10
let gmea_us = 1e6*vg_low/$zgkeep
let aea = vg_low
echo "gmea_us = $&gmea_us"
echo "aea = $&aea"
.endc
.end
