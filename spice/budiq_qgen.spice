* ==============================================================================
* budiq_qgen.spice    Series RLC quadrature generator with followers
* ==============================================================================

.subckt budiq_qgen vdd vss dp dn la lb vc vw i_p i_n q_p q_n vbn vbo pre

* ------------------------------------------------------------------------------
* Local decoupling
* ------------------------------------------------------------------------------
xc_dec        vdd        vss        cap_cmim  w=30u    l=30u                    $ 1.35 pF at the follower drains

* ------------------------------------------------------------------------------
* Tail bias filters
* ------------------------------------------------------------------------------
* The drive tails take vbn through an RC filter, so that signal coupled
* through their gate capacitance stays out of the bias block.
xr_vbn_drive  vbn        vbn_drive  vss       rppd     w=0.5u   l=10u           $ 5.3 k, gates only
xc_vbn_drive  vbn_drive  vss        cap_cmim  w=25u    l=25u                    $ 0.94 pF, 33 ohm at 5.2 GHz

* ------------------------------------------------------------------------------
* Drive followers
* ------------------------------------------------------------------------------
xm_drive_p    vdd   dp         la    vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20  rfmode=1  $ 35 ohm output at 2.5 mA
xm_drive_n    vdd   dn         d_n   vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20  rfmode=1  $ 35 ohm output at 2.5 mA
xm_tail_p     la    vbn_drive  vss   vss  sg13_lv_nmos  w=200u  l=0.5u   ng=50            $ 50 units, 2.5 mA
xm_tail_n     d_n   vbn_drive  vss   vss  sg13_lv_nmos  w=200u  l=0.5u   ng=50            $ 50 units, 2.5 mA

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* r' is set well above R plus the inductor loss. The capacitance on Y and the
* plates, the branch loss and the reactive part of the drive followers'
* output impedance leave several degrees of phase error with the first-order
* value of 110 ohm. The larger r' moves Y off the resistive midpoint by just
* enough to cancel it. Its length was swept on the extracted core inside the
* macro, with the LNA's drains driving the followers.
xr_i          lb    y     vss   rppd      w=10u    l=3.58u                        $ R, 100 ohm
xc_m1         g     y           cap_cmim  w=44.7u  l=44.7u                       $ Cm1, 3 pF, bottom plate on Y
* The varactor cells have one finger each. The extraction solves every RF
* finger as a device of its own, and narrow fingers cost more equations and
* simulate with more capacitance than the schematic gives them.
xv_tune       w     g     w     w         sg13_lv_pmos  w=2.8u  l=0.15u  ng=1  m=40  rfmode=1  $ 1.6:1 range, m set on the extracted core
xc_m2         z     w           cap_cmim  w=63.2u  l=63.2u                       $ Cm2, 6 pF, bottom plate on the quiet side
xr_bal        z     d_n   vss   rppd      w=10u    l=15.0u                         $ r', 395 ohm

* ------------------------------------------------------------------------------
* Varactor bias
* ------------------------------------------------------------------------------
xr_gate       vc    g     vss   rppd      w=0.5u   l=96u                          $ 49 k, branch Q loss below 1/400
xr_well       vw    w     vss   rppd      w=0.5u   l=38u                          $ 20 k, W sits near AC ground

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
* The gate resistors cancel the negative input conductance of a capacitively
* loaded follower (about -130 uS). Two followers sit on Y, where any net real
* load becomes phase error that the trim cannot remove.
xc_ip         lb    fg_ip       cap_cmim  w=11.5u  l=11.5u                       $ 200 fF, 14 fF follower input
xc_in         y     fg_in       cap_cmim  w=11.5u  l=11.5u                       $ 200 fF, 14 fF follower input
xc_qp         y     fg_qp       cap_cmim  w=11.5u  l=11.5u                       $ 200 fF, 14 fF follower input
xc_qn         z     fg_qn       cap_cmim  w=11.5u  l=11.5u                       $ 200 fF, 14 fF follower input
xr_ip         vbo   fg_ip  vss  rppd      w=0.5u   l=14u                          $ 7.3 k, see above
xr_in         vbo   fg_in  vss  rppd      w=0.5u   l=14u                          $ 7.3 k, see above
xr_qp         vbo   fg_qp  vss  rppd      w=0.5u   l=14u                          $ 7.3 k, see above
xr_qn         vbo   fg_qn  vss  rppd      w=0.5u   l=14u                          $ 7.3 k, see above
xm_ip         vdd   fg_ip    i_p   vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8   rfmode=1  $ gain 0.7 into 60 fF
xm_in         vdd   fg_in    i_n   vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8   rfmode=1  $ gain 0.7 into 60 fF
xm_qp         vdd   fg_qp    q_p   vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8   rfmode=1  $ gain 0.7 into 60 fF
xm_qn         vdd   fg_qn    q_n   vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8   rfmode=1  $ gain 0.7 into 60 fF
xr_tail_ip     i_p   vss   vss   rppd      w=2u     l=2u                           $ 300 ohm, needs no headroom
xr_tail_in     i_n   vss   vss   rppd      w=2u     l=2u                           $ 300 ohm, needs no headroom
xr_tail_qp     q_p   vss   vss   rppd      w=2u     l=2u                           $ 300 ohm, needs no headroom
xr_tail_qn     q_n   vss   vss   rppd      w=2u     l=2u                           $ 300 ohm, needs no headroom

* ------------------------------------------------------------------------------
* Precharge switches
* ------------------------------------------------------------------------------
xm_pre_inv_n  pre_b  pre    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u            $ minimum
xm_pre_inv_p  pre_b  pre    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u            $ balanced edges
xm_pre_g_n    vc     pre    g      vss  sg13_lv_nmos  w=2u    l=0.13u            $ G settles in 45 ns
xm_pre_g_p    vc     pre_b  g      vc   sg13_lv_pmos  w=4u    l=0.13u            $ own well on vc, no body effect
xm_pre_w_n    vw     pre    w      vss  sg13_lv_nmos  w=2u    l=0.13u            $ W settles in 50 ns
xm_pre_w_p    vw     pre_b  w      vdd  sg13_lv_pmos  w=4u    l=0.13u            $ W settles in 50 ns
xm_pre_ip_n   vbo    pre    fg_ip  vss  sg13_lv_nmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_ip_p   vbo    pre_b  fg_ip  vdd  sg13_lv_pmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_in_n   vbo    pre    fg_in  vss  sg13_lv_nmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_in_p   vbo    pre_b  fg_in  vdd  sg13_lv_pmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_qp_n   vbo    pre    fg_qp  vss  sg13_lv_nmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_qp_p   vbo    pre_b  fg_qp  vdd  sg13_lv_pmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_qn_n   vbo    pre    fg_qn  vss  sg13_lv_nmos  w=0.5u  l=0.13u            $ 200 fF node
xm_pre_qn_p   vbo    pre_b  fg_qn  vdd  sg13_lv_pmos  w=0.5u  l=0.13u            $ 200 fF node

.ends budiq_qgen
