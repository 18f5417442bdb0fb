sense_count: count that the controller latches for the output capacitor, logic co-simulated at gate level
* XSPICE sets trtol to 1 itself. A reltol of 1e-4 let ngspice reject a step that Icarus had
* already passed ('time reversal'), so the run stays at 1e-3.
.option klu reltol=1e-3

.include build/logic/stdcells.spice
.include benches/lib/ldo_ctrl_cosim.spice
.include circuits/ldo_core.spice
.include circuits/ldo_top.spice
.include benches/lib/sources.spice
.include build/logic/mode_bounds.spice

* cold start, reset released at trel
.param trel=2u
* T2 from the RTL through the generated bounds; a count-map run may set another
.param t2={rtl_t2}

* supply without ripple
vsup vsrc 0 {vdd}
vripple vsrc vrip 0
xsup vrip vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* clock, reset and setting through kit inverters
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk - 2n} {1/fclk})
xc1 clk_b clk_s vrip 0 sg13g2_inv_1
xc2 clk clk_b vrip 0 sg13g2_inv_1
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
xr1 rst_b rst_s vrip 0 sg13g2_inv_1
xr2 rst_n rst_b vrip 0 sg13g2_inv_1
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1

* controller bridges and the gate-level image
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
* The 1 ns output delay and the 10 ns step limit are those of the start-up deck, which ran 4.7 uF
* at tt without a time reversal at the latch.
.model ctrl_cosim d_cosim simulation="ivlng" lib_args=["$ROOT/build/logic/libvvp.so"]
+ sim_args=["$ROOT/build/logic/ldo_ctrl_cosim.vvp"] delay=1n
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* regulator and output capacitor, no load in reset
xdut vin 0 vout vref ibias vsel clk rst_n ready mode1 mode0 ldo_top
xcout vout 0 bench_cout cout={cout}

* Start the output at 0 V
* The controller's outputs are all low in the operating point, so the discharge is off there, and the
* pass array's leakage at ff_hot would otherwise lift the output before the reset is released.
.ic v(vout)=0

* Stop 1 us after the latch
* SENSE starts about 10 clock cycles after the release and lasts at most T2 cycles. The nominal
* 1 mA into 50 mV takes 50 ns per nF, and the margin of 1.5 covers the corners and mismatch.
.param tsense = {min(75*cout + 1u, t2/fclk + 0.5u)}
.csparam tstop = {trel + 12/fclk + tsense + 1u}
.csparam tlast = {trel}
.csparam period = {1/fclk}
.csparam t2 = {t2}
.csparam vhalf = {vdd/2}

.control
set num_threads=1
save v(vout) v(xdut.sense_en) v(xdut.loop_en) v(mode1) v(mode0)
tran 25n $&tstop 0 10n

* decision and mode
meas tran latch_t when v(xdut.loop_en)=$&vhalf rise=1
let decision = 1e6*(latch_t - tlast)
* MODE and LOOP_EN change on the same clock edge, so MODE is read 50 ns later.
let mode_t = latch_t + 50n
meas tran mode1_v find v(mode1) at=$&mode_t
meas tran mode0_v find v(mode0) at=$&mode_t
let mode = 2*(mode1_v gt vhalf) + (mode0_v gt vhalf)

* count from the length of SENSE
* SENSE_EN is high from the edge that enters SENSE to the edge that leaves it, so it spans the
* clock edges taken in SENSE. Each of them counts except the last, at which the synchronised
* comparator reads high and the count holds, unless the count reached T2 there, which only the
* saturated count does and which latches mode 0.
meas tran sense_on when v(xdut.sense_en)=$&vhalf rise=1
meas tran sense_off when v(xdut.sense_en)=$&vhalf fall=1
let sense_cycles = (sense_off - sense_on)/period
let sense_edges = floor(sense_cycles + 0.5)
let saturated = (mode eq 0)*(sense_edges eq t2)
let count = sense_edges - 1 + saturated
meas tran vout_sense find v(vout) at=$&sense_off
let vout_sense_mv = 1000*vout_sense
echo "count = $&count"
echo "mode = $&mode"
echo "decision_us = $&decision"
echo "sense_cycles = $&sense_cycles"
echo "vout_sense_mv = $&vout_sense_mv"
.endc
.end
