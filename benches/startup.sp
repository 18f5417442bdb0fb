startup: start of the whole regulator, logic co-simulated at gate level
* XSPICE sets trtol to 1 itself. A reltol of 1e-4 let ngspice reject a step that Icarus had
* already passed ('time reversal'), so the run stays at 1e-3.
.option klu reltol=1e-3

.include build/logic/stdcells.spice
.include benches/lib/ldo_ctrl_cosim.spice
.include circuits/ldo_core.spice
.include circuits/ldo_top.spice
.include benches/lib/sources.spice
.include build/logic/mode_bounds.spice

* start-up case
* 0 is the cold start of the specification's rows. The others run from `make startup-cases`:
* 1 warm restart from a charged output (from vwarm if it is set, else from the set level), 2 a 1 us reset pulse at tpulse, 3 VIN ramping from 0 V in
* 10 us with RST_N low, 4 the domain in reset as 9 kOhm.
.param scase=0 tpulse=1 twin=64u tdecide=28u vwarm=0
.param vwarm_run = {vwarm}
.param vstart = {scase == 1 ? (vwarm_run > 0 ? vwarm_run : 0.8 + 0.1*vsel) : 0}
.param trel = {scase == 3 ? 12u : 2u}
.param tlast = {scase == 2 ? tpulse + 1u : trel}
.param vin0 = {scase == 3 ? 0 : vdd}
.param tramp = {scase == 3 ? 10u : 1n}
.param rreset = {scase == 4 ? 9k : 1e12}

* supply, quiet until a 3 us ripple window at twin
* Ripple through the whole start-up costs about 70 times the CPU time, so it runs only once the output is settled.
vsup vsrc 0 pwl(0 {vin0} {tramp} {vdd})
vripple vsrc vrip pulse(-10m 10m {twin} 2n 2n 48n 100n 30)
xsup vrip vin bench_supply
xbias ibias vref 0 bench_bias ibias={ibias} vref={vref}

* clock, reset and setting through kit inverters
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n {0.5/fclk - 2n} {1/fclk})
xc1 clk_b clk_s vrip 0 sg13g2_inv_1
xc2 clk clk_b vrip 0 sg13g2_inv_1
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd} {tpulse} {vdd} {tpulse + 2n} 0 {tpulse + 1u} 0
+ {tpulse + 1u + 2n} {vdd})
xr1 rst_b rst_s vrip 0 sg13g2_inv_1
xr2 rst_n rst_b vrip 0 sg13g2_inv_1
vvsel vsel_s 0 {vdd*vsel}
xv1 vsel_b vsel_s vin 0 sg13g2_inv_1
xv2 vsel vsel_b vin 0 sg13g2_inv_1

* controller bridges and the gate-level image
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
* Icarus cannot step back, so an analog step that ngspice rejects after Icarus has run past it is
* reported as a time reversal. With a 100 ps output delay the 4.7 uF run at tt did so at the latch.
* A 1 ns delay, which is near the cells' own clock-to-output time, and a 10 ns step limit ran it cleanly.
.model ctrl_cosim d_cosim simulation="ivlng" lib_args=["$ROOT/build/logic/libvvp.so"]
+ sim_args=["$ROOT/build/logic/ldo_ctrl_cosim.vvp"] delay=1n
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* regulator, output capacitor and the domain
* The domain draws nothing in reset, the worst case for settling, and its 10 mA comes only after the ripple window.
xdut vin 0 vout vref ibias vsel clk rst_n ready mode1 mode0 ldo_top
xcout vout 0 bench_cout cout={cout}
rdomain vout 0 {rreset}
iload vout 0 pwl(0 0 {twin + 3.5u} 0 {twin + 4.5u} 10m)

* Start the output at its level when RST_N falls
* The controller's outputs are all low in the operating point, so the discharge is off there, and the
* pass array's leakage at ff_hot would lift 100 nF to about 140 mV, which reads as a warm restart.
.ic v(vout)={vstart}

* run length and expectations
* The mode that the thresholds in the RTL give each capacitor comes from build/logic/mode_bounds.spice.
* Name tdecide in braces on its own, because signoff checks that every parameter it sets appears so.
.param tdecide_run = {tdecide}
.param tstop_run = {latched_mode(cout) == 0 ? tdecide_run : twin + 6u}
.csparam large = {latched_mode(cout) == 0 ? 1 : 0}
.csparam tstop = {tstop_run}
.csparam vset = {0.8 + 0.1*vsel}
.csparam expected = {latched_mode(cout)}
.csparam vhalf = {vdd/2}
.csparam tlast = {tlast}
.csparam twin = {twin}
.csparam tpeak_end = {min(twin, tstop_run)}

.control
set num_threads=1
save i(vsup) v(vout) v(xdut.loop_en) v(xdut.sense_en) v(ready) v(mode1) v(mode0)
tran 25n $&tstop 0 10n

* decision
meas tran latch_t when v(xdut.loop_en)=$&vhalf rise=1
let decision = 1e6*(latch_t - tlast)
* MODE and LOOP_EN change on the same clock edge, so MODE is read 50 ns later.
let mode_t = latch_t + 50n
meas tran mode1_v find v(mode1) at=$&mode_t
meas tran mode0_v find v(mode0) at=$&mode_t
let mode = 2*(mode1_v gt vhalf) + (mode0_v gt vhalf)
let mode_ok = mode eq expected
meas tran sense_t when v(xdut.sense_en)=$&vhalf rise=last
meas tran vout_sense find v(vout) at=$&sense_t
let vout_sense_mv = 1000*vout_sense
echo "decision_us = $&decision"
echo "mode = $&mode"
echo "mode_ok = $&mode_ok"
echo "vout_sense_mv = $&vout_sense_mv"

* peak supply current from RST_N release to the ripple window, or to the end of a large capacitor's run
meas tran supply_low min i(vsup) from=$&tlast to=$&tpeak_end
let supply_peak_ma = -1e3*supply_low
echo "supply_peak_ma = $&supply_peak_ma"

* settling, overshoot and ripple for the small capacitors
if large = 0
  let tend = twin + 3u
  let tload = twin + 3.5u
  meas tran ready_t when v(ready)=$&vhalf rise=1
  let ready_us = 1e6*(ready_t - tlast)
  meas tran vout_ready find v(vout) at=$&ready_t
  let ready_error = 100*(vout_ready - vset)/vset
  let window = time le tend
  let outside = (v(vout) lt 0.96*vset) + (v(vout) gt 1.04*vset)
  let last_out = vecmax(time*(outside gt 0)*window)
  meas tran vout_end find v(vout) at=$&tend
  let in_band = (vout_end ge 0.96*vset)*(vout_end le 1.04*vset)
  let settle = in_band*1e6*(last_out - tlast) + (1 - in_band)*999
  meas tran vout_peak max v(vout) from=0 to=$&tend
  let overshoot = 1000*(vout_peak - vset)
  meas tran ripple_pp pp v(vout) from=$&twin to=$&tend
  let ripple_mv = 1000*ripple_pp
  meas tran loaded_min min v(vout) from=$&tload to=$&tstop
  let load_drop = 1000*(vout_end - loaded_min)
  echo "settle_us = $&settle"
  echo "overshoot_mv = $&overshoot"
  echo "ready_us = $&ready_us"
  echo "ready_error_pct = $&ready_error"
  echo "ripple_mvpp = $&ripple_mv"
  echo "load_drop_mv = $&load_drop"
end
.endc
.end
