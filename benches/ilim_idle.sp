ilim_idle: the current limit's idle current and the capacitance it puts on GATE and GATEP
.include circuits/ldo_ilim.spice

* idle levels: GATE where the pass carries its minimum current, VOUT at the set level
.param vgate=0.87
vvin vin 0 {vdd}
vg gate 0 dc {vgate} ac 0
vgp gatep 0 dc {vgate} ac 0
vout vout 0 {0.8 + 0.1*vsel}
ven en 0 {vdd}
iref ibp 0 0.5u
xdut vin 0 gate gatep vout ibp en ldo_ilim

.control
set num_threads=1
op
let idle_ua = -1e6*i(vvin)
let vout_ua = -1e6*i(vout)
let cmp_v = v(xdut.cmp)
echo "idle_ua = $&idle_ua"
echo "vout_ua = $&vout_ua"
echo "cmp_v = $&cmp_v"

* capacitance seen by each gate pin, one at a time
alter vg acmag=1
ac lin 3 10k 1meg
let c_gate = -imag(i(vg))/(2*pi*frequency)
alter vg acmag=0
alter vgp acmag=1
ac lin 3 10k 1meg
let c_gatep = -imag(i(vgp))/(2*pi*frequency)
let gate_ff_10k = 1e15*ac1.c_gate[0]
let gate_ff_1m = 1e15*ac1.c_gate[2]
let gatep_ff_10k = 1e15*c_gatep[0]
let gatep_ff_1m = 1e15*c_gatep[2]
echo "gate_ff_10k = $&gate_ff_10k"
echo "gate_ff_1m = $&gate_ff_1m"
echo "gatep_ff_10k = $&gatep_ff_10k"
echo "gatep_ff_1m = $&gatep_ff_1m"
.endc
.end
