* horizon-rail error amplifier
* Junction areas are left at 0 so that the kit's MOS subcircuits compute them from w and ng.
.subckt ldo_erramp VIN VSS INP INN GATE IBN EN ENB HI HIB BST BSTB

* bias diode, 0.5 uA per finger
xmb IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xmbdis IBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tails: high 10 uA with HI, boost 8 uA with BST
xmth th ghi VSS VSS sg13_lv_nmos w=20u l=2u ng=20
xmtb tb gbst VSS VSS sg13_lv_nmos w=16u l=2u ng=16
xshi IBN HI ghi VSS sg13_lv_nmos w=1u l=0.13u ng=1
xchi ghi HIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsbst IBN BST gbst VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcbst gbst BSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* drain switches on the tails
* Each tail is also cut at its drain because the gate-off leakage of 36 um of tail at
* 105 C is comparable to the 0.5 uA low level (Gm 14.8 uS at ff_hot against 9.5 uS at tt).
xdth tail HI th VSS sg13_lv_nmos w=4u l=0.13u ng=1
xdtb tail BST tb VSS sg13_lv_nmos w=4u l=0.13u ng=1

* load-tracking tail, none and feed-forward modes
* The replica is 1/1200 of the pass array on GATE and carries 9 to 10 uA at 10 mA
* (ss_cold to ff_hot). It is mirrored 1:1.5 into the tail in none mode (xmtrh) and
* 1:1 in feed-forward mode (xmtr), whose lead doublet shrinks as beta Gm grows. A 1:2
* mirror there widened the doublet but raised Re, which lowered GATE's pole and cost 4.7 uF at
* 10 mA 3.7 deg (ff_hot, with the lag-lead at 45 pF).
* In none mode the ground current at 10 mA rises by 89 to 95 uA over no load (under 1%
* of the load; 60 to 68 uA at 1:1), and by 0.2 uA at no load, where GATE sits within
* a threshold of VIN (schematic, tt and ss_cold, 1.2 V). The 1:1.5 side moved none at 150 nF,
* 10 mA, ss_cold from 47.7 to 51.9 deg on the schematic; the sink mirror keeps its
* headroom at 1.14 V, ss_cold (output error -1.8 to -0.8% there).
* The loop through the replica lowers Re rather than raising it. Its gain was -0.3 to -0.4
* at 10 mA and about -0.1 at 1 mA with the 1:1 mirror, read from Re with the replica's gate
* held and free; it was not read again on the 1:1.5 side.
* It stays off in Miller mode, where a 10 uA tail at 10 mA would lift Gm thirtyfold;
* there rn is held at VSS and both tail mirrors are off.
xrep rd GATE VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
xrsh rd HI rn VSS sg13_lv_nmos w=4u l=0.13u ng=1
xrsb rd BST rn VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmrd rn rn VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmtr tr rn VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmtrh trh rn VSS VSS sg13_lv_nmos w=12u l=1u ng=6
xdrh tail HI trh VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdrb tail BST tr VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrph rn HIB rp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrpb rp BSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair, high levels only
xm1 d1 INP tail VSS sg13_lv_nmos w=40u l=1u ng=8
xm2 d2 INN tail VSS sg13_lv_nmos w=40u l=1u ng=8

* low-level pair, 0.5 uA always
* The pair has its own tail and 57 kOhm in each source, which lowers Gm to about 6 uS
* at the same current. More degeneration pushed the output error at ff_hot in Miller
* mode past 4%, because the mirrors' offset current is referred through Gm.
xml1 d1 INP s1 VSS sg13_lv_nmos w=40u l=1u ng=8
xml2 d2 INN s2 VSS sg13_lv_nmos w=40u l=1u ng=8
xrs1 s1 sl VSS rppd w=1u l=220u
xrs2 s2 sl VSS rppd w=1u l=220u
xmtl sl IBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* source-side mirror, short and wide: saturated to 0.1 V below VIN, and its
* output conductance sets Re so that GATE follows VIN
xpd1 d1 d1 VIN VIN sg13_lv_pmos w=18u l=0.18u ng=4
xpo0 GATE d1 VIN VIN sg13_lv_pmos w=18u l=0.18u ng=4
xpo1 GATE g1 VIN VIN sg13_lv_pmos w=18u l=0.18u ng=4
xpo2 GATE g1 VIN VIN sg13_lv_pmos w=18u l=0.18u ng=4
xpo3 GATE g1 VIN VIN sg13_lv_pmos w=18u l=0.18u ng=4

* sink-side mirror, cascoded so that VIN reaches GATE only through the source side
xpd2 d2 d2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx0 f0 d2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx0c nd vcp f0 VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx1 f1 g2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx1c nd vcp f1 VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx2 f2 g2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx2c nd vcp f2 VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx3 f3 g2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=4
xpx3c nd vcp f3 VIN sg13_lv_pmos w=24u l=0.3u ng=4

* self-cascoded sink
* Each lower device sits under an upper one of 10 times its W/L on the same gate,
* so both lower drains sit at the same level at any current. The lower devices
* are kept narrow because at 105 C the 0.25 uA low level otherwise runs in deep
* subthreshold, where the ratio breaks (FB 28 mV high, ff_hot, dcreg deck, mode 1).
xndc nd nd nb VSS sg13_lv_nmos w=80u l=1u ng=8
xnd nb nd VSS VSS sg13_lv_nmos w=8u l=2u ng=2
xnoc GATE nd nx VSS sg13_lv_nmos w=80u l=1u ng=8
xno nx nd VSS VSS sg13_lv_nmos w=8u l=2u ng=2

* PMOS cascode gate bias, 1 uA
* The 100 kOhm drops the cascode gate so that the sink mirror stays saturated when
* the load-tracking tail raises its current (0.09 V to spare at 10 mA, ss_cold).
xmcb vcp IBN VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xpcb vcpd vcpd VIN VIN sg13_lv_pmos w=1u l=2u ng=1
xrcb vcpd vcp VSS rppd w=0.5u l=192u

* ratio switch: three more output units with HI, else their gates at VIN
xs1 d1 HIB g1 VIN sg13_lv_pmos w=1u l=0.13u ng=1
xc1 g1 HI VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xs2 d2 HIB g2 VIN sg13_lv_pmos w=1u l=0.13u ng=1
xc2 g2 HI VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1

* disable: GATE and mirror gates to VIN, sink gates to VSS
xgoff GATE EN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
xd1off d1 EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xd2off d2 EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xvcpoff vcp EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xndoff nd ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ldo_erramp
