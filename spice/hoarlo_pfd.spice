* ============================================================================
* hoarlo_pfd.spice   Tristate PFD with lock window and reference guard
* ============================================================================

.subckt hoarlo_pfd ref_clk fb_clk pfd_en guard_en up dn pfd_wide vddd vss

* ----------------------------------------------------------------------------
* Phase detector
* ----------------------------------------------------------------------------
xtie    one vddd vss                       sg13g2_tiehi
xffup   up_q up_qb ref_clk one rst_b vddd vss sg13g2_dfrbp_1
xffdn   dn_q dn_qb fb_clk  one rst_b vddd vss sg13g2_dfrbp_1

* output buffers
* The pump inputs and their wire hang on the buffers so that the reset loop
* sees the same load at every use of the cell.
xbufup  up up_q vddd vss                   sg13g2_buf_2
xbufdn  dn dn_q vddd vss                   sg13g2_buf_2

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* The gates add about 250 ps before the flip-flops' own reset, so both
* outputs reach the rail and both pump switches turn fully on every cycle.
xboth   both_b up_q dn_q vddd vss          sg13g2_nand2_1
xrdly   both_bd both_b vddd vss            sg13g2_buf_1
xrst    rst_b both_bd pfd_en guard_b vddd vss sg13g2_and3_2

* ----------------------------------------------------------------------------
* Lock window
* ----------------------------------------------------------------------------
* The earlier edge, delayed by the window, is sampled when the later edge
* arrives, so pfd_wide follows the net phase error and not the reset width.
xany    any up_q dn_q vddd vss             sg13g2_or2_1
xwin1   any_d1 any vddd vss                sg13g2_dlygate4sd3_1
xwin2   any_d2 any_d1 vddd vss             sg13g2_buf_1
xbothp  both both_b vddd vss               sg13g2_inv_1
xffwide pfd_wide wide_b both any_d2 pfd_en vddd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Missing-reference guard
* ----------------------------------------------------------------------------
* An fb_clk edge that finds dn still high sets the guard, which holds both
* flip-flops in reset until the next rising ref_clk edge clears it. That
* reference edge is lost, and the loop sees it as a phase step.
xarm    arm dn_q guard_en guard vddd vss   sg13g2_a21o_1
xffgd   guard guard_b fb_clk arm clr_b vddd vss sg13g2_dfrbp_1
xrefd   ref_d ref_clk vddd vss             sg13g2_dlygate4sd2_1
xedge   edge_b ref_d ref_clk vddd vss      sg13g2_nand2b_1
xclr    clr_b edge_b guard_en pfd_en vddd vss sg13g2_and3_1

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* 0.15 fF/um. The up and dn routes to the pump are the only long nets.
cw_up    up       vss 8f    $ 50 um to the pump
cw_dn    dn       vss 8f    $ 50 um to the pump
cw_rst   rst_b    vss 3f    $ 20 um over both flip-flops
cw_ref   ref_clk  vss 3f    $ 20 um inside the cell
cw_fb    fb_clk   vss 3f    $ 20 um inside the cell
cw_wide  pfd_wide vss 5f    $ 30 um to the logic

.ends hoarlo_pfd
