* horizon-rail Miller path
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_miller VIN VSS GATE VOUT EN ENB CLR SHT SHTB

* Cc 10 pF in two plates, top plate on GATE
xcc1 GATE inner cap_cmim w=57.7u l=57.7u
xcc2 GATE inner cap_cmim w=57.7u l=57.7u

* Rz 50 kOhm
xrz inner mid VSS rppd w=1u l=190u

* transmission gate at the VOUT end, where VOUT 0.8 to 0.9 V leaves the PMOS well on
xtn mid EN VOUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
xtp mid ENB VOUT VIN sg13_lv_pmos w=4u l=0.13u ng=1

* clear the inner node to VSS before the mode is latched
xclr inner CLR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* short Cc in the other modes so that only its strays load GATE
xshn inner SHT GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
xshp inner SHTB GATE VIN sg13_lv_pmos w=2u l=0.13u ng=1
.ends ldo_miller
