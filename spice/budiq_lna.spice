* ==============================================================================
* budiq_lna.spice    Inductively degenerated cascode differential LNA
* ==============================================================================

.subckt budiq_lna vdd vss gate_p gate_n src_p src_n out_p out_n ibias pre

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
* The reference uses the input's RF model card so that the mirror ratio holds.
xm0   ibias  ibias  vss    vss  sg13_lv_nmos  w=5.8u  l=0.13u  ng=2        rfmode=1   $ 1/26 of input, 2.5 mA per side

xr1   ibias   in_p   vss         rppd   w=0.5u  l=60u  b=0                            $ 31 kohm, quiet against 50 ohm
xr2   ibias   in_n   vss         rppd   w=0.5u  l=60u  b=0                            $ 31 kohm, quiet against 50 ohm

* ------------------------------------------------------------------------------
* Precharge switches
* ------------------------------------------------------------------------------
* The input gates sit at 0.66 V at slow_cold, which leaves the NMOS switch
* only 0.42 V of drive. The PMOS half of each transmission gate carries the
* precharge there.
xm5   pre_b  pre    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1                   $ drives two switch gates
xm6   pre_b  pre    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1                   $ drives two switch gates

xm7   ibias  pre    in_p   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1                   $ carries the fast corners
xm8   ibias  pre_b  in_p   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=2                   $ 1.8 kohm at 0.66 V, slow_cold
xm9   ibias  pre    in_n   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1                   $ carries the fast corners
xm10  ibias  pre_b  in_n   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=2                   $ 1.8 kohm at 0.66 V, slow_cold

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
xc1   gate_p  in_p   cap_cmim    w=36u  l=36u                                         $ 2 pF, its reactance small beside the match
xc2   gate_n  in_n   cap_cmim    w=36u  l=36u                                         $ 2 pF, its reactance small beside the match

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Ten RF cells in parallel per side, because the rfmode=1 card adds about
* 40 ohm of gate resistance to every instance whatever its finger count.
xm1   mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  m=10  rfmode=1   $ Cgs sets Lg near 3.3 nH
xm2   mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  m=10  rfmode=1   $ Cgs sets Lg near 3.3 nH

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
xm3   out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  m=10  rfmode=1   $ low gate resistance, moderate Cds
xm4   out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  m=10  rfmode=1   $ low gate resistance, moderate Cds

* The cascode gates take vdd through an RC filter. Tied to vdd directly they
* pass supply ripple at 5.2 GHz to the drains, which costs image rejection.
xr4   vdd     vcas   vss         rppd   w=0.5u  l=20u  b=0                            $ 10 kohm, no DC current
xc3   vcas    vss    cap_cmim    w=36u  l=36u                                         $ 2 pF, 15 ohm at 5.2 GHz

* ------------------------------------------------------------------------------
* Gain setting
* ------------------------------------------------------------------------------
* The differential load sets the gain and flattens the Ld tank over corners.
* It carries no DC current. The gain it leaves buries the output followers'
* noise, which sets the noise figure.
xr3   out_p   out_n  vss         rppd   w=1u    l=8u   b=0                            $ 2.1 kohm, gain near 27 dB

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw1   gate_p  vss    cparasitic  c=30f                                                $ pad route to Lg
xw2   gate_n  vss    cparasitic  c=30f                                                $ pad route to Lg
xw3   out_p   vss    cparasitic  c=20f                                                $ route to Ld and followers
xw4   out_n   vss    cparasitic  c=20f                                                $ route to Ld and followers

.ends budiq_lna
