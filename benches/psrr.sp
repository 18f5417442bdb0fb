psrr: supply rejection at 10 mA, 0.9 V setting, 100 nF, feed-forward mode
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

* supply with the test signal, bias and reference
vsup vsrc 0 dc {vdd} ac 1
xsup vsrc vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* 0.9 V setting in the mode latched for 100 nF
vvsel vsel_s 0 {vdd}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1
xmode vin 0 cmp_en dis sense_en loop_en boost hi miller_en ff_en miller_clr miller_short minp_hi ss_done
+ bench_run_mode mode=2 level={vdd}

* regulator and load
xdut vin 0 vout vref ibias vsel gate gate cmp cmp_en dis sense_en loop_en boost hi miller_en ff_en
+ miller_clr miller_short minp_hi ss_done ldo_core
iload vout 0 10m
xcout vout 0 bench_cout cout=100n

.control
set num_threads=1
save v(vout)
op
ac dec 20 1 10meg
let rejection = -db(v(vout))
meas ac dc_db find rejection at=1
meas ac f100k_db find rejection at=100k
meas ac f1m_db find rejection at=1meg
echo "dc_db = $&dc_db"
echo "f100k_db = $&f100k_db"
echo "f1m_db = $&f1m_db"
.endc
.end
