* small block for the layout script tests
.subckt tiny VIN VSS INP INN OUT
* pair and mirror
xm1 d1 INP tail VSS sg13_lv_nmos w=2u l=0.5u ng=2
xm2 OUT INN tail VSS sg13_lv_nmos
+ w=2u l=0.5u ng=2
xpa d1 d1 VIN VIN sg13_lv_pmos w=3u l=0.5u ng=2
xpb OUT d1 VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=1
xtail tail INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* passives
xc OUT d1 cap_cmim w=10u l=10u
xr tail VSS VSS rppd w=1u l=50u
.ends tiny
