Miller path switch resistance over the GATE levels of Miller mode

* supplies and controls
* The path is closed and Cc shorted, so a DC current runs through the gate and Rz.
vvin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vclr clr 0 0
vsht sht 0 {vdd}
vshtb shtb 0 0
vlevel vout 0 0.6
vgate gate vout 10m

xdut vin 0 gate vout en enb clr sht shtb top ldo_miller

* GATE runs from about 0.38 V (ss_cold, 10 mA) to 0.17 V under VIN (ff_hot, no load) in Miller mode.
.csparam level_top={vdd - 0.15}

.control
set num_threads=1
option method=gear reltol=1e-4

* sweep the level of the whole path
dc vlevel 0.35 $&level_top 0.01
let current = -i(vgate)
let switch = (v(gate) - v(xdut.mid))/current
let rz = (v(xdut.mid) - v(xdut.top))/current
let share = switch/rz
let worst = vecmax(share)
let worst_index = 0
let index = 0
while index < length(share)
  if share[index] = worst
    let worst_index = index
  end
  let index = index + 1
end

* figures at the worst level
let switch_ohm = switch[worst_index]
let rz_ohm = rz[worst_index]
let switch_level_v = v(vout)[worst_index]
let switch_share_pct = 100*worst
echo "switch_ohm = $&switch_ohm"
echo "switch_level_v = $&switch_level_v"
echo "rz_ohm = $&rz_ohm"
echo "switch_share_pct = $&switch_share_pct"
.endc
.end
