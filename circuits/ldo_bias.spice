* Bias distribution

* The kit's MOS models compute junction areas from w and ng when as, ad, ps and pd are left at 0.
.subckt ldo_bias VIN VSS IBIAS VOUT MEN MENB MHI MHIB IB_EA IB_FF IB_SENSE IB_SS IB_LIM
+ IB_SLEW

* Every mirror here is self-cascoded
* Each lower device sits under an upper one of 16 times its W/L on the same gate. The lower drain then stays near 0.1 V whatever the output drain does, so the ratios need no trim. Every output needs about 0.25 V across it.

* Input diode, 10 uA
* The diode runs near weak inversion to keep its VGS, and the share lost in the 1 MOhm across IBIAS, low.
XMn3 IBIAS IBIAS nlow VSS sg13_lv_nmos w=80u l=0.5u ng=10
XMn1 nlow IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=10

* Reference into the PMOS diode, 2 uA
XMn4 pbias IBIAS nref VSS sg13_lv_nmos w=16u l=0.5u ng=2
XMn2 nref IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMp6 pbias pbias phigh VIN sg13_lv_pmos w=16u l=0.5u ng=2
XMp1 phigh pbias VIN VIN sg13_lv_pmos w=4u l=2u ng=2

* Consumer outputs, 2 uA each
XMp7 IB_EA pbias pea VIN sg13_lv_pmos w=16u l=0.5u ng=2
XMp2 pea pbias VIN VIN sg13_lv_pmos w=4u l=2u ng=2
XMp8 IB_FF pbias pff VIN sg13_lv_pmos w=16u l=0.5u ng=2
XMp3 pff pbias VIN VIN sg13_lv_pmos w=4u l=2u ng=2
XMp9 IB_SENSE pbias psense VIN sg13_lv_pmos w=16u l=0.5u ng=2
XMp4 psense pbias VIN VIN sg13_lv_pmos w=4u l=2u ng=2
XMp10 IB_SS pbias pss VIN sg13_lv_pmos w=16u l=0.5u ng=2
XMp5 pss pbias VIN VIN sg13_lv_pmos w=4u l=2u ng=2

* Current limit reference, 0.5 uA drawn from the cell
XMn6 IB_LIM IBIAS nlim VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMn5 nlim IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* Slew boost output, 0.25 uA
XMslew_up IB_SLEW pbias pslew VIN sg13_lv_pmos w=2u l=0.5u ng=1
XMslew_low pslew pbias VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1

* Minimum pass current, 20 uA on MEN
XMg1 IBIAS MEN gmin VSS sg13_lv_nmos w=1u l=0.13u
XMg2 IBIAS MENB gmin VIN sg13_lv_pmos w=1u l=0.13u
XMg3 gmin MENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMm3 VOUT gmin nmin VSS sg13_lv_nmos w=160u l=0.5u ng=20
XMm1 nmin gmin VSS VSS sg13_lv_nmos w=40u l=2u ng=20

* Miller boost on MHI, 40 uA more for 60 uA in all
XMg4 IBIAS MHI ghigh VSS sg13_lv_nmos w=1u l=0.13u
XMg5 IBIAS MHIB ghigh VIN sg13_lv_pmos w=1u l=0.13u
XMg6 ghigh MHIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMm4 VOUT ghigh nhigh VSS sg13_lv_nmos w=320u l=0.5u ng=40
XMm2 nhigh ghigh VSS VSS sg13_lv_nmos w=80u l=2u ng=40

* Wire loads
xw_ibias IBIAS VSS cparasitic c=10f
xw_nlow nlow VSS cparasitic c=5f
xw_nref nref VSS cparasitic c=2f
xw_nlim nlim VSS cparasitic c=2f
xw_pbias pbias VSS cparasitic c=10f
xw_phigh phigh VSS cparasitic c=2f
xw_pea pea VSS cparasitic c=2f
xw_pff pff VSS cparasitic c=2f
xw_psense psense VSS cparasitic c=2f
xw_pss pss VSS cparasitic c=2f
xw_pslew pslew VSS cparasitic c=2f
xw_gmin gmin VSS cparasitic c=5f
xw_nmin nmin VSS cparasitic c=5f
xw_ghigh ghigh VSS cparasitic c=5f
xw_nhigh nhigh VSS cparasitic c=5f
.ends ldo_bias
