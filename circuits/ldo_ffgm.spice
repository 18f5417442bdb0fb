* horizon-rail feed-forward transconductor
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_ffgm VIN VSS VOUT GATE IBN EN ENB

* bias diode, 0.5 uA per finger, grounded when disabled
xmb IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xmbdis IBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pair bias: 2 uA into two stacked diodes, about 0.75 V
xmr vpb IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xpr vpb vpb VIN VIN sg13_lv_pmos w=2u l=1u ng=1
xpv vb vpb VIN VIN sg13_lv_pmos w=2u l=1u ng=1
xnv1 vb vb vs VSS sg13_lv_nmos w=5u l=1u ng=1
xnv2 vs vs VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xvbdis vb ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xvpbdis vpb EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* input network: Cf 2 pF from VOUT, Rf 80 kOhm to the bias
xcf1 VOUT in cap_cmim w=36.5u l=36.5u
xrf in vb VSS rppd w=1u l=305u

* tail 16 uA and pair
xmt tail IBN VSS VSS sg13_lv_nmos w=32u l=2u ng=32
xm1 d1 in tail VSS sg13_lv_nmos w=40u l=0.5u ng=8
xm2 VIN vb tail VSS sg13_lv_nmos w=40u l=0.5u ng=8

* mirror 1:3 into the output node, gate to VIN when disabled
xpd1 d1 d1 VIN VIN sg13_lv_pmos w=16u l=0.5u ng=4
xpo1 out d1 VIN VIN sg13_lv_pmos w=16u l=0.5u ng=4
xpo2 out d1 VIN VIN sg13_lv_pmos w=16u l=0.5u ng=4
xpo3 out d1 VIN VIN sg13_lv_pmos w=16u l=0.5u ng=4
xd1dis d1 EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* output sink biased from its own drain through a pseudo-resistor (back-to-back
* PMOS in their own wells), so the output node keeps a DC level while it acts as a
* current source over the loop band
xno out srv VSS VSS sg13_lv_nmos w=48u l=2u ng=8
xrs1 rs rs out out sg13_lv_pmos w=0.5u l=1u ng=1
xrs2 rs rs srv srv sg13_lv_pmos w=0.5u l=1u ng=1
xcsrv1 srv VSS cap_cmim w=57.7u l=57.7u
xcsrv2 srv VSS cap_cmim w=57.7u l=57.7u
xsrvdis srv ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* start-up kick
* The pseudo-resistor alone left srv low and the output at VIN for over 20 ms after
* EN rose (ss_cold, transient of the cell alone). EN is differentiated by 5 pF and
* 1 MOhm, and the pulse diode-connects the output sink for a few us so that srv
* starts at its working level.
xckick EN kick cap_cmim w=57.7u l=57.7u
xrkick kick VSS VSS rppd w=0.5u l=1920u
xskick out kick srv VSS sg13_lv_nmos w=2u l=0.13u ng=1

* couple to GATE, top plate on GATE; no DC reaches the pass gate
xck1 GATE out cap_cmim w=57.7u l=57.7u
xck2 GATE out cap_cmim w=57.7u l=57.7u
.ends ldo_ffgm
