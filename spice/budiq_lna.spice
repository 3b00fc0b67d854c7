* ==============================================================================
* budiq_lna.spice    Inductively degenerated cascode differential LNA
* ==============================================================================

.subckt budiq_lna vdd vss gate_p gate_n src_p src_n tail out_p out_n ibias pre

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
* The reference uses the input's RF model card so that the mirror ratio holds.
* Its source sits on the tail, so that the tail inductor's DC drop (about
* 80 mV) is in the reference and the input pair's current holds over corners.
xm0   ibias  ibias  tail   vss  sg13_lv_nmos  w=5.5u  l=0.13u  ng=2        rfmode=1   $ 1/27 of input, 2.5 mA per side

xr1   ibias   in_p   vss         rppd   w=0.5u  l=60u  b=0                            $ 31 kohm, quiet against 50 ohm
xr2   ibias   in_n   vss         rppd   w=0.5u  l=60u  b=0                            $ 31 kohm, quiet against 50 ohm

* ------------------------------------------------------------------------------
* Precharge switches
* ------------------------------------------------------------------------------
* The input gates sit at 0.69 V at slow_cold, which leaves the NMOS switch
* only 0.39 V of drive. The PMOS half of each transmission gate carries the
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
* Each is its own instance, so that each draws its own mismatch.
xm1_0  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_1  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_2  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_3  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_4  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_5  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_6  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_7  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_8  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm1_9  mid_p  in_p   src_p  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH

xm2_0  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_1  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_2  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_3  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_4  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_5  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_6  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_7  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_8  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH
xm2_9  mid_n  in_n   src_n  vss  sg13_lv_nmos  w=15u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, Cgs sets Lg near 2.7 nH

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
xm3_0  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_1  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_2  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_3  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_4  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_5  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_6  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_7  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_8  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm3_9  out_p  vcas   mid_p  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance

xm4_0  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_1  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_2  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_3  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_4  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_5  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_6  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_7  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_8  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance
xm4_9  out_n  vcas   mid_n  vss  sg13_lv_nmos  w=20u   l=0.13u  ng=5  rfmode=1         $ 1/10 of the side, low gate resistance

* The cascode gates take vdd through an RC filter. Tied to vdd directly they
* pass supply ripple at 5.2 GHz to the drains, which costs image rejection.
xr4   vdd     vcas   vss         rppd   w=0.5u  l=20u  b=0                            $ 10 kohm, no DC current
xc3   vcas    vss    cap_cmim    w=36u  l=36u                                         $ 2 pF, 15 ohm at 5.2 GHz

* ------------------------------------------------------------------------------
* Gain setting
* ------------------------------------------------------------------------------
* The differential load sets the gain and flattens the Ld tank over corners.
* It carries no DC current. The gain it leaves buries the output followers'
* noise, which sets the noise figure. Its two halves meet at a centre tap that
* is grounded at RF, so that common mode sees the same load as the signal
* instead of the bare Ld tank.
xr3a  out_p   ctap   vss         rppd   w=1u    l=6u     b=0                          $ 1.6 kohm, half of the 3.2 kohm load
xr3b  ctap    out_n  vss         rppd   w=1u    l=6u     b=0                          $ 1.6 kohm, half of the 3.2 kohm load
xc4   ctap    vss    cap_cmim    w=20u  l=20u                                         $ 0.6 pF, 50 ohm at 5.2 GHz

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* The tail inductor in the top level resonates with this capacitor and the
* pair's source capacitance at 4.7 to 5.1 GHz over the corners. A larger
* capacitor deepens the common-mode rejection, but it moves the resonance
* down and turns the common-mode input resistance negative below the band.
xc5   tail    vss    cap_cmim    w=11u  l=11u                                         $ 0.19 pF, tail resonance near 4.85 GHz

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw1   gate_p  vss    cparasitic  c=30f                                                $ pad route to Lg
xw2   gate_n  vss    cparasitic  c=30f                                                $ pad route to Lg
xw3   out_p   vss    cparasitic  c=20f                                                $ route to Ld and followers
xw4   out_n   vss    cparasitic  c=20f                                                $ route to Ld and followers
xw5   tail    vss    cparasitic  c=10f                                                $ route to Lt

.ends budiq_lna
