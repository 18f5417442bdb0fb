* horizon-rail output current limit
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_ilim VIN VSS GATE GATEP VOUT IBP EN

* replica, 1/600 of the pass array
* At 1/600 and a 1:80 mirror the loop's own transconductance stays near 2.5 uS, which sets the
* crossover with 0.2 pF of Miller capacitance.
xrep x GATEP VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* replica drain held at VOUT
* The diode runs at 1/8 of the cascode's current on 1/8 of its width, so both sit at the same
* source-gate voltage at every load and the replica sees the array's own drop.
xcas n1 vb x VIN sg13_lv_pmos w=8u l=0.13u ng=4
xdio vb vb VOUT VIN sg13_lv_pmos w=1u l=0.13u ng=1

* replica mirror, 80:1 into the comparison and 8:1 into the diode
* Every mirror here is self-cascoded, each lower device under an upper one of 16 times its W/L.
* A plain mirror at these densities runs in weak inversion, where its ratio moved by 1.8 over
* its output's swing.
xn1c n1 n1 n1l VSS sg13_lv_nmos w=320u l=0.25u ng=80
xn1 n1l n1 VSS VSS sg13_lv_nmos w=80u l=1u ng=80
xn2c cmp n1 n2l VSS sg13_lv_nmos w=4u l=0.25u ng=1
xn2 n2l n1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xn3c vb n1 n3l VSS sg13_lv_nmos w=40u l=0.25u ng=10
xn3 n3l n1 VSS VSS sg13_lv_nmos w=10u l=1u ng=10

* reference, 0.5 uA from the bias block, mirrored 1:1 into the comparison
xpbc IBP IBP pbl VIN sg13_lv_pmos w=4u l=0.5u ng=1
xpb pbl IBP VIN VIN sg13_lv_pmos w=1u l=2u ng=1
xprc cmp IBP prl VIN sg13_lv_pmos w=4u l=0.5u ng=1
xpr prl IBP VIN VIN sg13_lv_pmos w=1u l=2u ng=1

* pull-up onto GATE
* It must source the saturated amplifier's whole sink in none mode, 114 to 159 uA in a short
* (ss_cold and ff_hot), with its gate still 0.35 V or more above VSS.
xpu GATE cmp VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2

* Miller capacitor, 0.2 pF behind 100 kOhm
* The capacitor is what the limit adds to GATE while idle, so it is kept at 0.2 pF. The resistor
* puts its zero near 8 MHz, which lifted the 1 nF margins in none and feed-forward modes by 10 to 60 deg.
xcm GATE cm cap_cmim w=11.5u l=11.5u
xrm cm cmp VSS rppd w=0.5u l=192u

* disable
xoff cmp EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* wire loads
xw_x x VSS cparasitic c=2f
xw_vb vb VSS cparasitic c=2f
xw_n1 n1 VSS cparasitic c=5f
xw_cmp cmp VSS cparasitic c=5f
xw_ibp IBP VSS cparasitic c=2f
.ends ldo_ilim
