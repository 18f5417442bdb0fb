* start-up controller, gate level in Icarus through d_cosim

* Drop-in for the transistor netlist of ldo_ctrl, with the same ports. The deck that includes it
* defines the models ctrl_in, ctrl_cosim and ctrl_out, because only the deck sees $ROOT.
* Each output leaves the bridge into two kit inverters on VDD, so the analog blocks see real edges
* from real devices on the supply behind the source impedance.
.subckt ldo_ctrl VDD VSS CLK RST_N CMP CMP_EN DIS SENSE_EN LOOP_EN BOOST HI MILLER_EN FF_EN MILLER_CLR
+ MILLER_SHORT MINP_HI SS_DONE READY MODE1 MODE0

* inputs
actrl_in [CLK RST_N CMP] [clk_d rst_n_d cmp_d] ctrl_in

* gate-level netlist
actrl [clk_d rst_n_d cmp_d] [cmp_en_d dis_d sense_en_d loop_en_d boost_d hi_d miller_en_d ff_en_d
+ miller_clr_d miller_short_d minp_hi_d ss_done_d ready_d mode1_d mode0_d] ctrl_cosim

* outputs
actrl_out [cmp_en_d dis_d sense_en_d loop_en_d boost_d hi_d miller_en_d ff_en_d miller_clr_d
+ miller_short_d minp_hi_d ss_done_d ready_d mode1_d mode0_d] [cmp_en_a dis_a sense_en_a loop_en_a
+ boost_a hi_a miller_en_a ff_en_a miller_clr_a miller_short_a minp_hi_a ss_done_a ready_a mode1_a
+ mode0_a] ctrl_out

* output buffers
xb_cmp_en1       cmp_en_b       cmp_en_a       VDD VSS sg13g2_inv_1
xb_cmp_en2       CMP_EN         cmp_en_b       VDD VSS sg13g2_inv_1
xb_dis1          dis_b          dis_a          VDD VSS sg13g2_inv_1
xb_dis2          DIS            dis_b          VDD VSS sg13g2_inv_1
xb_sense_en1     sense_en_b     sense_en_a     VDD VSS sg13g2_inv_1
xb_sense_en2     SENSE_EN       sense_en_b     VDD VSS sg13g2_inv_1
xb_loop_en1      loop_en_b      loop_en_a      VDD VSS sg13g2_inv_1
xb_loop_en2      LOOP_EN        loop_en_b      VDD VSS sg13g2_inv_1
xb_boost1        boost_b        boost_a        VDD VSS sg13g2_inv_1
xb_boost2        BOOST          boost_b        VDD VSS sg13g2_inv_1
xb_hi1           hi_b           hi_a           VDD VSS sg13g2_inv_1
xb_hi2           HI             hi_b           VDD VSS sg13g2_inv_1
xb_miller_en1    miller_en_b    miller_en_a    VDD VSS sg13g2_inv_1
xb_miller_en2    MILLER_EN      miller_en_b    VDD VSS sg13g2_inv_1
xb_ff_en1        ff_en_b        ff_en_a        VDD VSS sg13g2_inv_1
xb_ff_en2        FF_EN          ff_en_b        VDD VSS sg13g2_inv_1
xb_miller_clr1   miller_clr_b   miller_clr_a   VDD VSS sg13g2_inv_1
xb_miller_clr2   MILLER_CLR     miller_clr_b   VDD VSS sg13g2_inv_1
xb_miller_short1 miller_short_b miller_short_a VDD VSS sg13g2_inv_1
xb_miller_short2 MILLER_SHORT   miller_short_b VDD VSS sg13g2_inv_1
xb_minp_hi1      minp_hi_b      minp_hi_a      VDD VSS sg13g2_inv_1
xb_minp_hi2      MINP_HI        minp_hi_b      VDD VSS sg13g2_inv_1
xb_ss_done1      ss_done_b      ss_done_a      VDD VSS sg13g2_inv_1
xb_ss_done2      SS_DONE        ss_done_b      VDD VSS sg13g2_inv_1
xb_ready1        ready_b        ready_a        VDD VSS sg13g2_inv_1
xb_ready2        READY          ready_b        VDD VSS sg13g2_inv_1
xb_mode11        mode1_b        mode1_a        VDD VSS sg13g2_inv_1
xb_mode12        MODE1          mode1_b        VDD VSS sg13g2_inv_1
xb_mode01        mode0_b        mode0_a        VDD VSS sg13g2_inv_1
xb_mode02        MODE0          mode0_b        VDD VSS sg13g2_inv_1
.ends ldo_ctrl
