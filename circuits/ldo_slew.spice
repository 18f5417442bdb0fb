* horizon-rail slew boost
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_slew VIN VSS VOUT TOP IBN EN ENB ARM ARMB

* bias input, 0.25 uA, blocked while EN is low
xen IBN EN nt VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnoff nt ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpoff pb EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* bias diodes, 0.25 uA, two in each stack
xnd nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xnt nt nt nb VSS sg13_lv_nmos w=16u l=1u ng=4
xnm nm nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xnc pbb nt nm VSS sg13_lv_nmos w=16u l=1u ng=4
xpd pb pb VIN VIN sg13_lv_pmos w=4u l=1u ng=1
xpt pbb pbb pb VIN sg13_lv_pmos w=32u l=1u ng=8

* coupling from VOUT, 0.5 pF each, bottom plates on VOUT
xcp gp VOUT cap_cmim w=25.8u l=25.8u
xcn gn VOUT cap_cmim w=25.8u l=25.8u

* detector gate bias, about 1 nA
* Each gate reaches its diode through a device at 1/270 of the upper diode's W/L on the same
* gate voltage, so its conductance follows the bias current (near 36 nS, 14 us with 0.5 pF).
* Off-current pseudo-resistors lost to gate and junction leakage here (87 mV offset at ss_cold).
xrp gp pbb pb VIN sg13_lv_pmos w=0.15u l=10u ng=1
xrn gn nt nb VSS sg13_lv_nmos w=0.15u l=10u ng=1

* reference gates, high-passed near 0.5 us
xcf nb VOUT cap_cmim w=18.3u l=18.3u
xcr pb VOUT cap_cmim w=18.3u l=18.3u

* hold the gates at their diodes until ARM
* The soft start moves VOUT by its whole level, which would otherwise fire the rise side.
xhp gp ARM pb VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xhn gn ARMB nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* fall detector, 0.5 uA against 1 uA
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
xsink TOP yp sn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrsn sn VSS VSS rppd w=1u l=14u

* source into TOP on a rise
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
