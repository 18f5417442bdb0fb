* horizon-rail analog core

.subckt ldo_core VIN VSS VOUT VREF IBIAS VSEL GATE GATEP CMP
+ CMP_EN DIS SENSE_EN LOOP_EN BOOST HI MILLER_EN FF_EN MILLER_CLR MILLER_SHORT MINP_HI SS_DONE

* complements for the analog switches
* Kit inverters on VIN form the level between the logic and every switch, so each switch sees real edges.
xi_vsel    VSELB         VSEL         VIN VSS sg13g2_inv_1
xi_cmp_en  CMP_ENB       CMP_EN       VIN VSS sg13g2_inv_1
xi_dis     DISB          DIS          VIN VSS sg13g2_inv_1
xi_sense   SENSE_ENB     SENSE_EN     VIN VSS sg13g2_inv_1
xi_loop    LOOP_ENB      LOOP_EN      VIN VSS sg13g2_inv_1
xi_boost   BOOSTB        BOOST        VIN VSS sg13g2_inv_1
xi_hi      HIB           HI           VIN VSS sg13g2_inv_1
xi_miller  MILLER_ENB    MILLER_EN    VIN VSS sg13g2_inv_1
xi_ff      FF_ENB        FF_EN        VIN VSS sg13g2_inv_1
xi_short   MILLER_SHORTB MILLER_SHORT VIN VSS sg13g2_inv_1
xi_minp    MINP_HIB      MINP_HI      VIN VSS sg13g2_inv_1
xi_done    SS_DONEB      SS_DONE      VIN VSS sg13g2_inv_1

* bias and reference
xbias VIN VSS IBIAS VOUT LOOP_EN LOOP_ENB MINP_HI MINP_HIB IB_EA IB_FF IB_SENSE IB_SS IB_LIM
+ IB_SLEW ldo_bias
xss   VIN VSS VREF IB_SS LOOP_EN LOOP_ENB SS_DONE SS_DONEB REF ldo_softstart

* regulation loop
* The EA, the Miller path and the feed-forward cell meet on GATE, and the pass array hangs on GATEP.
* The top level joins the two, and the stability bench breaks the loop between them.
xea   VIN VSS FB REF GATE IB_EA LOOP_EN LOOP_ENB HI HIB BOOST BOOSTB ldo_erramp
xpass VIN GATEP VOUT ldo_pass
xmil  VIN VSS GATE VOUT MILLER_EN MILLER_ENB MILLER_CLR MILLER_SHORT MILLER_SHORTB CC_TOP ldo_miller
xff   VIN VSS VOUT GATE IB_FF FF_EN FF_ENB ldo_ffgm
xdiv  VOUT FB VSEL VSELB VSS ldo_divider

* current limit
* The replica senses the pass gate on GATEP and the pull-up drives GATE, so the stability benches
* break this loop where they break the regulation loop.
xlim  VIN VSS GATE GATEP VOUT IB_LIM LOOP_EN ldo_ilim

* slew boost on Cc's inner plate, Miller mode after the soft start
xslew VIN VSS VOUT CC_TOP IB_SLEW MILLER_EN MILLER_ENB SS_DONE SS_DONEB ldo_slew

* start-up sense
xsense VIN VSS VOUT VREF IB_SENSE SENSE_EN SENSE_ENB CMP_EN CMP_ENB DIS DISB CMP ldo_sense

* wiring between blocks
xw_gate  GATE  VSS cparasitic c=20f
xw_gatep GATEP VSS cparasitic c=20f
xw_fb    FB    VSS cparasitic c=5f
xw_ref   REF   VSS cparasitic c=5f
xw_vout  VOUT  VSS cparasitic c=30f
xw_cmp   CMP   VSS cparasitic c=5f
.ends ldo_core
