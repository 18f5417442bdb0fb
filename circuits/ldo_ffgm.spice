* horizon-rail feed-forward transconductor
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_ffgm VIN VSS VOUT GATE IBN EN ENB

* bias diode, 0.5 uA per finger
xmb IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xmbdis IBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pair bias, 2 uA into two stacked diodes
xmr vpb IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xpr vpb vpb VIN VIN sg13_lv_pmos w=2u l=1u ng=1
xpv vb vpb VIN VIN sg13_lv_pmos w=2u l=1u ng=1
xnv1 vb vb vs VSS sg13_lv_nmos w=5u l=1u ng=1
xnv2 vs vs VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xvbdis vb ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xvpbdis vpb EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* input network
* Rf Cf is 0.63 us (5 pF, 125 kOhm), which puts the lead zero near 40 kHz at no
* load and 70 kHz at 10 mA. At 4 pF the doublet sat too high for the 10 mA
* crossovers at 1 to 4.7 uF once Cl was 45 pF (4.7 uF at 10 mA, ff_hot, read 46.5 deg
* against 48.8 at 5 pF); 5 pF cost about 1 deg from 15 to 330 nF.
xcf1 VOUT in cap_cmim w=57.7u l=57.7u
xrf in vb VSS rppd w=1u l=477u

* tail and pair
* The pair runs in weak inversion at 5.5 uA a side. Its area is set by the
* output error, because its offset times g_ff reaches GATE as DC current.
xmt tail IBN VSS VSS sg13_lv_nmos w=22u l=2u ng=22
xm1 d1 in tail VSS sg13_lv_nmos w=320u l=1u ng=32
xm2 d2 vb tail VSS sg13_lv_nmos w=320u l=1u ng=32

* source mirror, 1:3 into GATE
xpd1 d1 d1 p1 VIN sg13_lv_pmos w=64u l=0.5u ng=8
xpd1b p1 d1 VIN VIN sg13_lv_pmos w=32u l=0.5u ng=4
xpo out d1 po VIN sg13_lv_pmos w=192u l=0.5u ng=24
xpob po d1 VIN VIN sg13_lv_pmos w=96u l=0.5u ng=12

* sink mirror, folded, 1:3 out of GATE
* The diode is 2% wider than a third of the output. The source loses a few
* percent where GATE comes within 0.14 V of VIN (ff_hot, no load), and the
* trim splits that error between no load and full load. The upper devices are
* wide so that the sink's output conductance to VSS stays near 0.3 uS, which
* keeps GATE following VIN for supply rejection at 10 mA, ss_cold.
* The fold is 1.5 um long because its drain sees the whole supply step and the
* NMOS mirror triples what it lets through. At 0.5 um the cell's sink rose
* 0.7 uA/V over its source at 10 mA, ff_hot, which held the supply rejection at
* 36.2 dB there (38.2 dB at 1.5 um). A longer fold loads d2 further and costs
* margin at 15 to 22 nF, 10 mA. The trim above was set with the 0.5 um fold, and
* the output error in feed-forward mode now sits 0.13 to 0.47% higher (no load, tt the most).
xpd2 d2 d2 p2 VIN sg13_lv_pmos w=192u l=1.5u ng=24
xpd2b p2 d2 VIN VIN sg13_lv_pmos w=96u l=1.5u ng=12
xpf n2 d2 pf VIN sg13_lv_pmos w=192u l=1.5u ng=24
xpfb pf d2 VIN VIN sg13_lv_pmos w=96u l=1.5u ng=12
xnd n2 n2 nn VSS sg13_lv_nmos w=65.28u l=1u ng=8
xndb nn n2 VSS VSS sg13_lv_nmos w=4.08u l=8u ng=1
xno sn n2 no VSS sg13_lv_nmos w=192u l=1u ng=24
xnob no n2 VSS VSS sg13_lv_nmos w=12u l=8u ng=3

* disable mirrors
xd1dis d1 EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xd2dis d2 EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xn2dis n2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output switches
* The wide output drains stay off GATE while the cell is disabled, so GATE
* sees only these two small drains.
xso out ENB GATE VIN sg13_lv_pmos w=10u l=0.13u ng=2
xsn sn EN GATE VSS sg13_lv_nmos w=4u l=0.13u ng=1

* lag-lead to VIN
* Rl 9 kOhm and Cl 45 pF hold GATE resistive from about 10 kHz (Re Cl) to
* 390 kHz (Rl Cl), where the 10 mA crossovers from 15 nF up lie. With 30 pF the
* zero sat at 590 kHz, above the 10 mA crossovers at 150 nF to 1 uF, which read
* 41.9 to 44.2 deg at ff_hot. 6 kOhm lost margin at 47 to 100 nF (ff_hot).
* The switch sits at the resistor's far end. Cl is held at VIN while the switch
* is open, because a floating Cl left the none-mode operating point at ss_cold
* without a solution. The switch is 0.3 um long to keep its leakage from that
* node into GATE small at ff_hot.
xrl GATE ll VSS rppd w=1u l=34u
xsln ll EN lc VSS sg13_lv_nmos w=4u l=0.3u ng=1
xslp ll ENB lc VIN sg13_lv_pmos w=4u l=0.3u ng=1
* six units, because one MIM device may not exceed 5625 um2
xcl1 lc VIN cap_cmim w=70.5u l=70.5u
xcl2 lc VIN cap_cmim w=70.5u l=70.5u
xcl3 lc VIN cap_cmim w=70.5u l=70.5u
xcl4 lc VIN cap_cmim w=70.5u l=70.5u
xcl5 lc VIN cap_cmim w=70.5u l=70.5u
xcl6 lc VIN cap_cmim w=70.5u l=70.5u
xlcdis lc EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
.ends ldo_ffgm
