* horizon-rail regulator with its start-up logic

.subckt ldo_top VIN VSS VOUT VREF IBIAS VSEL CLK RST_N READY MODE1 MODE0

* start-up logic, synthesised from the RTL to kit cells on VIN
xctrl VIN VSS CLK RST_N CMP CMP_EN DIS SENSE_EN LOOP_EN BOOST HI MILLER_EN FF_EN MILLER_CLR MILLER_SHORT
+ MINP_HI SS_DONE READY MODE1 MODE0 ldo_ctrl

* analog core, with GATE and GATEP joined
xcore VIN VSS VOUT VREF IBIAS VSEL GATE GATE CMP CMP_EN DIS SENSE_EN LOOP_EN BOOST HI MILLER_EN FF_EN
+ MILLER_CLR MILLER_SHORT MINP_HI SS_DONE ldo_core
.ends ldo_top
