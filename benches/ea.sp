error amplifier operating point at both bias levels

* supplies and controls
vvin vin 0 {vdd}
vhi hi 0 {vdd}
vhib hib 0 0
ven en 0 {vdd}
venb enb 0 0
vbst bst 0 0
vbstb bstb 0 {vdd}
ibn vin ibn 2u

* inputs at 0.7 V; a slow servo on INP holds GATE at mid-range
vinn inn 0 {vref}
vinp inp inx 0
einp inx 0 value={vref - v(filt)}
egap gap 0 value={v(gate) - vdd/2}
rfilt gap filt 1g
cfilt filt 0 1
iprobe 0 gate dc 0

xdut vin 0 inp inn gate ibn en enb hi hib bst bstb ldo_erramp
xload gate 0 cparasitic c=100f

* replicas of the tail, pair and output devices
* Extraction renumbers the amplifier's devices, so each replica copies one of them from
* its nets alone: gate on the same net, drain and source made to follow the device's
* own, and its operating point gives that device's saturation voltage.
etail tail_r 0 xdut.tail 0 1
eth th_r 0 xdut.th 0 1
etrh trh_r 0 xdut.trh 0 1
esl sl_r 0 xdut.sl 0 1
es1 s1_r 0 xdut.s1 0 1
es2 s2_r 0 xdut.s2 0 1
ed1 d1_r 0 xdut.d1 0 1
ed2 d2_r 0 xdut.d2 0 1
egate gate_r 0 gate 0 1
enx nx_r 0 xdut.nx 0 1
evin vin_r 0 vin 0 1
xrth th_r xdut.ghi 0 0 sg13_lv_nmos w=20u l=2u ng=20
* the replica tail's mirror of the high level (xmtrh); the boost level's (xmtr) is not run here
xrtrh trh_r xdut.rn 0 0 sg13_lv_nmos w=12u l=1u ng=6
xrtl sl_r ibn 0 0 sg13_lv_nmos w=1u l=2u ng=1
xrm1 d1_r inp tail_r 0 sg13_lv_nmos w=40u l=1u ng=8
xrm2 d2_r inn tail_r 0 sg13_lv_nmos w=40u l=1u ng=8
xrl1 d1_r inp s1_r 0 sg13_lv_nmos w=40u l=1u ng=8
xrl2 d2_r inn s2_r 0 sg13_lv_nmos w=40u l=1u ng=8
xrpo0 gate_r xdut.d1 vin_r vin_r sg13_lv_pmos w=18u l=0.18u ng=4
xrnoc gate_r xdut.nd nx_r 0 sg13_lv_nmos w=80u l=1u ng=8

.control
set num_threads=1
option method=gear reltol=1e-4
define margin(vds, vdss) abs(vds) - abs(vdss)

* figures of one level, kept as variables because each analysis starts a new plot
* high level
op
set supply = "$&v(vin)"
let x = 1000*min(margin(@n.xrth.nsg13_lv_nmos[vds], @n.xrth.nsg13_lv_nmos[vdss]), margin(@n.xrtrh.nsg13_lv_nmos[vds], @n.xrtrh.nsg13_lv_nmos[vdss]))
let x = min(x, 1000*margin(@n.xrtl.nsg13_lv_nmos[vds], @n.xrtl.nsg13_lv_nmos[vdss]))
set tail_hi = "$&x"
let x = 1000*min(margin(@n.xrm1.nsg13_lv_nmos[vds], @n.xrm1.nsg13_lv_nmos[vdss]), margin(@n.xrm2.nsg13_lv_nmos[vds], @n.xrm2.nsg13_lv_nmos[vdss]))
set pair_hi = "$&x"
let x = 1000*min(margin(@n.xrpo0.nsg13_lv_pmos[vds], @n.xrpo0.nsg13_lv_pmos[vdss]), margin(@n.xrnoc.nsg13_lv_nmos[vds], @n.xrnoc.nsg13_lv_nmos[vdss]))
set load_hi = "$&x"
let x = -1e6*i(vvin) - 2
set itotal_hi = "$&x"
let x = 1000*(v(inp) - v(inn))
set offset_hi = "$&x"

* open-loop gain, output resistance and supply share at 0.1 Hz
alter vinp acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set a1_hi = "$&x"
alter vinp acmag=0
alter iprobe acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set re_hi = "$&x"
alter iprobe acmag=0
alter vvin acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set alpha_hi = "$&x"
alter vvin acmag=0

* low level
alter vhi dc=0
alter vhib dc=$supply
op
let x = 1000*margin(@n.xrtl.nsg13_lv_nmos[vds], @n.xrtl.nsg13_lv_nmos[vdss])
set tail_lo = "$&x"
let x = 1000*min(margin(@n.xrl1.nsg13_lv_nmos[vds], @n.xrl1.nsg13_lv_nmos[vdss]), margin(@n.xrl2.nsg13_lv_nmos[vds], @n.xrl2.nsg13_lv_nmos[vdss]))
set pair_lo = "$&x"
let x = 1000*min(margin(@n.xrpo0.nsg13_lv_pmos[vds], @n.xrpo0.nsg13_lv_pmos[vdss]), margin(@n.xrnoc.nsg13_lv_nmos[vds], @n.xrnoc.nsg13_lv_nmos[vdss]))
set load_lo = "$&x"
let x = -1e6*i(vvin) - 2
set itotal_lo = "$&x"
alter vinp acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set a1_lo = "$&x"
alter vinp acmag=0
alter iprobe acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set re_lo = "$&x"
alter iprobe acmag=0
alter vvin acmag=1
ac lin 1 0.1 0.1
let x = mag(v(gate))
set alpha_lo = "$&x"
alter vvin acmag=0

* figures
let tail_margin_mv = min($tail_hi, $tail_lo)
let pair_margin_mv = min($pair_hi, $pair_lo)
let load_margin_mv = min($load_hi, $load_lo)
let gm_hi_us = 1e6*$a1_hi/$re_hi
let gm_lo_us = 1e6*$a1_lo/$re_lo
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "tail_hi_mv = $tail_hi"
echo "tail_lo_mv = $tail_lo"
echo "pair_hi_mv = $pair_hi"
echo "pair_lo_mv = $pair_lo"
echo "load_hi_mv = $load_hi"
echo "load_lo_mv = $load_lo"
echo "gm_hi_us = $&gm_hi_us"
echo "gm_lo_us = $&gm_lo_us"
echo "a1_hi = $a1_hi"
echo "a1_lo = $a1_lo"
echo "alpha_hi = $alpha_hi"
echo "alpha_lo = $alpha_lo"
echo "itotal_hi_ua = $itotal_hi"
echo "itotal_lo_ua = $itotal_lo"
echo "offset_hi_mv = $offset_hi"
.endc
.end
