* horizon-rail slew boost
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_slew VIN VSS VOUT TOP IBN EN ENB ARM ARMB

* bias input, 0.25 uA, blocked while EN is low
xen IBN EN nt VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnoff nt ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpoff pb EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* bias diodes, 0.25 uA in each stack
* Every ratioed device is built from the same unit finger (NMOS 2u/1u, PMOS 4u/1u) in weak
* inversion, because the detector thresholds are set by these ratios alone.
xnd nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xnt nt nt nb VSS sg13_lv_nmos w=16u l=1u ng=4
xnm nm nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xnc pbb nt nm VSS sg13_lv_nmos w=16u l=1u ng=4
xpd pb pb VIN VIN sg13_lv_pmos w=4u l=1u ng=1
xpt pbb pbb pb VIN sg13_lv_pmos w=32u l=1u ng=8

* detector gates, 2 pF from VOUT
* The bottom plates sit on VOUT. About 0.9 of a VOUT step reaches each gate.
xcp gp VOUT cap_cmim w=36.5u l=36.5u
xcn gn VOUT cap_cmim w=36.5u l=36.5u

* detector gate bias
* Each gate reaches its diode through a long narrow device on the upper diode's gate, so its
* conductance follows the bias current. A 20 mV step of VOUT decays with 9.7 to 93 us on gn and
* 53 us or more on gp over the corners. Devices held at zero VGS instead left gp 37 to 87 mV
* off its diode at tt and ss_cold (gate and junction leakage). Longer devices (10u with 1 pF,
* 40u with 0.5 pF) left the extracted core without an operating point at ss_cold.
xrp gp pbb pb VIN sg13_lv_pmos w=0.15u l=4u ng=1
xrn gn nt nb VSS sg13_lv_nmos w=0.15u l=4u ng=1

* reference diodes, 0.5 pF from VOUT
* The diode's own 1/gm high-passes VOUT at about 70 ns onto each reference. A fast fall then
* weakens the fall reference, and the turn of VOUT strengthens it, which stops the boost before
* the pass overshoots. Without it 15 nF cycled between the two detectors at 0.6 us, 40 mV.
xcf nb VOUT cap_cmim w=18.3u l=18.3u
xcr pb VOUT cap_cmim w=18.3u l=18.3u

* hold the detector gates on their diodes until ARM
* The soft start moves VOUT by its whole level, which would otherwise fire the rise side.
xhp gp ARM pb VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xhn gn ARMB nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* fall detector, 0.5 uA against 1 uA
* Both NMOS drains are cascoded from nt, because weak-inversion DIBL at l=1u raised their
* currents by up to 1.9 times with the drain near a rail.
xdp yp gp VIN VIN sg13_lv_pmos w=8u l=1u ng=2
xfr yf nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xfc yp nt yf VSS sg13_lv_nmos w=16u l=0.5u ng=4
xfoff yp ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* rise detector, 0.5 uA against 1 uA
xdn yc gn VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xdc yn nt yc VSS sg13_lv_nmos w=16u l=0.5u ng=4
xrr yn pb VIN VIN sg13_lv_pmos w=16u l=1u ng=4
xroff yn EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* sink from TOP on a fall
* 3.7 kOhm in the source holds the sink at 60 to 110 uA (TOP at 0.6 V, ss_cold to ff_hot).
* The device stays 1 um wide to keep its leakage into TOP at 105 C to a few nA.
xsink TOP yp sn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrsn sn VSS VSS rppd w=1u l=14u

* source into TOP on a rise
* The source is a replica of 1/30 of the pass array with its gate on TOP, so it fades as the
* pass turns off. A fixed source drove GATE to VIN on release, and 15 nF then cycled between
* the detectors at light load.
xsrc TOP yn sp VIN sg13_lv_pmos w=2u l=0.13u ng=1
xrep sp TOP VIN VIN sg13_lv_pmos w=20u l=0.13u ng=4

* wire loads
xw_nb nb VSS cparasitic c=3f
xw_pb pb VSS cparasitic c=3f
xw_nt nt VSS cparasitic c=2f
xw_pbb pbb VSS cparasitic c=2f
xw_gp gp VSS cparasitic c=2f
xw_gn gn VSS cparasitic c=2f
xw_yp yp VSS cparasitic c=2f
xw_yn yn VSS cparasitic c=2f
xw_yc yc VSS cparasitic c=1f
xw_yf yf VSS cparasitic c=1f
xw_nm nm VSS cparasitic c=1f
xw_sn sn VSS cparasitic c=1f
xw_sp sp VSS cparasitic c=1f
.ends ldo_slew
