* horizon-rail Miller path
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_miller VIN VSS GATE VOUT EN ENB CLR SHT SHTB TOP

* transmission gate at the GATE end
* Opened here in the other modes, so GATE sees only this gate's junctions and none of Cc.
* At ss_cold GATE sits at 0.38 to 0.68 V, where both devices are near threshold, so they are
* 40u/80u to stay under 10% of Rz.
xtn GATE EN mid VSS sg13_lv_nmos w=40u l=0.13u ng=20
xtp GATE ENB mid VIN sg13_lv_pmos w=80u l=0.13u ng=40

* Rz 10 kOhm
* Scaled down with Cc so that beta Gm Rz stays near 0.1 and the loop does not cross again above the zero.
xrz mid TOP VSS rppd w=1u l=38u

* Cc 60 pF in twelve plates, bottom plates on VOUT
* Miller mode's top edge at no load scales with Cc / (beta Gm).
xcc1  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc2  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc3  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc4  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc5  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc6  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc7  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc8  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc9  TOP VOUT cap_cmim w=57.7u l=57.7u
xcc10 TOP VOUT cap_cmim w=57.7u l=57.7u
xcc11 TOP VOUT cap_cmim w=57.7u l=57.7u
xcc12 TOP VOUT cap_cmim w=57.7u l=57.7u

* clear the top plate to VIN before the mode is latched
* GATE rests at VIN until the loop starts, so closing the gate onto a plate held there leaves GATE where it is.
* Cc then hangs on VOUT during SENSE and adds 60 pF to the counted capacitor, well under one count.
xcin clrb CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcip clrb CLR VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xclr TOP clrb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* short Cc in the other modes
xshn TOP SHT VOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1
xshp TOP SHTB VOUT VIN sg13_lv_pmos w=2u l=0.13u ng=1
.ends ldo_miller
