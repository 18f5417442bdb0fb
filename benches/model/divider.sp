model_divider: divider ratio at both settings and its current
.include @HEADER@
.include @NETLIST@

vvin vin 0 {vdd}
vout9 vout9 0 0.9
vout8 vout8 0 0.8
xhigh vout9 fb9 vin 0 0 ldo_divider
xlow vout8 fb8 0 vin 0 ldo_divider

.control
set num_threads=1
op
let x = v(fb9)/v(vout9)
echo "divider ratio_09 $&x"
let x = v(fb8)/v(vout8)
echo "divider ratio_08 $&x"
let x = -v(vout9)/i(vout9)
echo "divider resistance $&x"
.endc
.end
