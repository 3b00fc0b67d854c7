* ==============================================================================
* budiq_bias.spice    Constant-gm reference with start-up and power-down
* ==============================================================================

.subckt budiq_bias vdd vss en ibias vbn vbo vw

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xminvp  en_b        en          vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ drives switch gates only
xminvn  en_b        en          vss       vss  sg13_lv_nmos  w=0.5u   l=0.13u          $ drives switch gates only

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
xmp1    mid1        pgate       vdd       vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ unit, 25 uA, W/L 120 for headroom at slow_hot
xmpc1   ngate       pcasc       mid1      vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ cascode at unit density
xmn1    ngate       ngate       vss       vss  sg13_lv_nmos  w=8u     l=1u     ng=2    $ unit of the ratio-4 pair, weak inversion
xmp2    mid2        pgate       vdd       vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ unit
xmpc2   pgate       pcasc       mid2      vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ cascode at unit density
xmnc2   pgate       ncasc       drain2    vss  sg13_lv_nmos  w=32u    l=1u     ng=8    $ wide for low vdsat at slow_hot
xmn2    drain2      ngate       source2   vss  sg13_lv_nmos  w=32u    l=1u     ng=8    $ four units
xrs     source2     vss         vss       rppd  w=1u    l=11.4u                        $ 25 uA at typical

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* The mirrors' drain headroom is set by xmpcd and xrcp in parallel. A drop
* from the PTAT current alone shrinks by 40 % from slow_hot to slow_cold,
* while the ibias cascode and xmpc2 leave a window only 50 mV wide at
* slow_hot. The weak-inversion VSG of xmpcd grows when cold and makes up the
* difference.
*
* The series switch opens this branch in power-down, so bias_diode may fall
* to vss there without drawing current.
xmpcbs  bias_top    en_b        vdd       vdd  sg13_lv_pmos  w=2u     l=0.13u          $ a few mV drop
xmpcb   bias_mid    bias_mid    bias_top  vdd  sg13_lv_pmos  w=25u    l=0.25u  ng=5    $ near the cascode VSG
xmpcd   bias_diode  bias_diode  bias_mid  bias_mid  sg13_lv_pmos  w=200u  l=0.25u  ng=40  $ own well, weak inversion
xrcp    bias_mid    bias_diode  vss       rppd  w=0.5u  l=50u                          $ takes more of the current when cold
xrcb    bias_diode  pcasc       vss       rppd  w=0.5u  l=0.5u                         $ trims the drop
xmncb   pcasc       ngate       vss       vss  sg13_lv_nmos  w=4u     l=1u     ng=1    $ half unit

* Regulated cascode, so that drain2 does not follow vdd
xmpra   ncasc       pgate       vdd       vdd  sg13_lv_pmos  w=15u    l=1u     ng=3    $ about a quarter unit, long so vdd moves it less
xmnra   ncasc       drain2      vss       vss  sg13_lv_nmos  w=4u     l=1u     ng=1    $ holds drain2 near 0.32 V

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
xmps    sense       pgate       vdd       vdd  sg13_lv_pmos  w=7.5u   l=0.25u  ng=2    $ quarter unit, releases near 1/5 current
xmpsc   start       pcasc       sense     vdd  sg13_lv_pmos  w=7.5u   l=0.25u  ng=2    $ sense passes a cascode like the core
xmnw    start       vdd         vss       vss  sg13_lv_nmos  w=0.15u  l=20u            $ about 1 uA, under the sense current
xmkp    kick        start       vdd       vdd  sg13_lv_pmos  w=0.5u   l=0.13u          $ inverter
xmkn    kick        start       vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u          $ inverter
xmsus   inject      en_b        vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ cuts the injection in power-down
xmsu    ngate       start       inject    vdd  sg13_lv_pmos  w=1u     l=0.5u           $ about 55 uA into ngate
xmsunc  ncasc       start       inject    vdd  sg13_lv_pmos  w=1u     l=0.13u          $ lifts ncasc while starting

* Kick is also high in power-down, because the sense branch is off while
* pgate is pulled to vdd, so this clamp holds pcasc at vss there too.
xmclp   pcasc       kick        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ sinks up to 120 uA while starting

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmpupg  pgate       en          vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ switch
xmpdng  ngate       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdnc  ncasc       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdbn  vbn         en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdbo  vbo         en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdw   vw          en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmw_off vw_gate     en          vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ switch
xmbo_off vbo_gate   en          vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ switch
xmpdib  ibias       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ empties the LNA's gate bias at once

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The LNA's reference diode sits on its tail, which leaves 0.37 V above
* ibias at slow_hot, too little for a cascode. This output is uncascoded.
xmpib   ibias       pgate       vdd       vdd  sg13_lv_pmos  w=120u   l=0.25u  ng=24   $ four units, 100 uA

* The drive tails take vbn through 5.3 kohm and 3 pF in the generator. The
* reference carries four tail units so that its own resistance adds little
* to that time constant and the tails settle before precharge ends.
xmpbn   mid_bn      pgate       vdd       vdd  sg13_lv_pmos  w=240u   l=0.25u  ng=48   $ eight units, 200 uA
xmpcbn  vbn         pcasc       mid_bn    vdd  sg13_lv_pmos  w=240u   l=0.25u  ng=48   $ cascode at unit density
xmnbn   vbn         vbn         vss       vss  sg13_lv_nmos  w=16u    l=0.5u   ng=4    $ four tail units, 1/50 of a drive tail

* ------------------------------------------------------------------------------
* Varactor well and output follower gate buffers
* ------------------------------------------------------------------------------
* Each output is a diode VGS, a small drop and the VSG of a sense device above
* vss. The sense device's current is folded by two mirrors onto the pass gate
* against a fixed sink, so the pass carries whatever the load takes and the
* output sits within a few mV of its level at any supply. The pass is not a
* current source and may enter triode. Its gate capacitor goes to vdd, which
* makes that node the dominant pole and keeps the pass VSG still when vdd
* moves.
*
* The sense device's gate capacitance would carry the output's swing onto
* its high-impedance reference and cost phase near crossover, so the
* reference is held by a capacitor several times larger.

* Varactor well. The trimmed VC follows the varactor's threshold, which
* falls with temperature, so vw is made to fall with it (about -0.5 mV/K) and
* a VC trimmed at 27 C holds from -40 to 85 C. The level device's VGS is
* multiplied by 1.33, which carries more threshold drift than a diode and a
* PTAT drop of the same level.
xmw_src      vw_mid      pgate       vdd       vdd  sg13_lv_pmos  w=60u    l=0.25u  ng=12   $ two units
xmw_srcc     vw_ref      pcasc       vw_mid    vdd  sg13_lv_pmos  w=60u    l=0.25u  ng=12   $ cascode at unit density
xmw_level    vw_ref      vw_tap      vss       vss  sg13_lv_nmos  w=48u    l=1u     ng=12   $ weak inversion
xrw_top      vw_ref      vw_tap      vss       rppd  w=0.5u  l=20u                          $ with xrw_bottom, VGS times 1.33
xrw_bottom   vw_tap      vss         vss       rppd  w=0.5u  l=60u                          $ about 10 uA
xcw_ref      vw_ref      vss         cap_cmim  w=32u  l=32u                                 $ 1.5 pF, several times the sense gate
xmw_sense    vw_sense    vw_ref      vw        vw   sg13_lv_pmos  w=80u    l=0.5u   ng=16   $ own well, no body effect
xmw_diode    vw_sense    vw_sense    vss       vss  sg13_lv_nmos  w=8u     l=0.5u   ng=2    $ 100 uA
xmw_mirror   vw_turn     vw_sense    vss       vss  sg13_lv_nmos  w=4u     l=0.5u   ng=1    $ half the sense current
xmw_pdiode   vw_turn     vw_turn     vdd       vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ 50 uA
xmw_pmirror  vw_gate     vw_turn     vdd       vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ 50 uA
xmw_sink     vw_gate     ngate       vss       vss  sg13_lv_nmos  w=16u    l=1u     ng=4    $ two units
xcw_comp     vdd         vw_gate     cap_cmim  w=41u  l=41u                                 $ 2.5 pF, dominant pole
xmw_pass     vw          vw_gate     vdd       vdd  sg13_lv_pmos  w=120u   l=0.25u  ng=24   $ sources the well precharge, L for leakage
xcw          vw          vss         cap_cmim  w=18u  l=18u                                 $ 0.5 pF

* Output follower gates. vbo sits 40 mV below its earlier 0.95 V at typical,
* because it then reaches 0.98 V at the slow corners and leaves the pass only
* 85 mV there.
xmbo_src     vbo_mid     pgate       vdd       vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ unit
xmbo_srcc    vbo_ref     pcasc       vbo_mid   vdd  sg13_lv_pmos  w=30u    l=0.25u  ng=6    $ cascode at unit density
xrbo         vbo_ref     vbo_level   vss       rppd  w=0.5u  l=8u                           $ sets vbo
xmbo_level   vbo_level   vbo_level   vss       vss  sg13_lv_nmos  w=16u    l=1u     ng=4    $ two units at one unit current
xcbo_ref     vbo_ref     vss         cap_cmim  w=32u  l=32u                                 $ 1.5 pF, several times the sense gate
xmbo_sense   vbo_sense   vbo_ref     vbo       vbo  sg13_lv_pmos  w=80u    l=0.5u   ng=16   $ own well, no body effect
xmbo_diode   vbo_sense   vbo_sense   vss       vss  sg13_lv_nmos  w=8u     l=0.5u   ng=2    $ 100 uA
xmbo_mirror  vbo_turn    vbo_sense   vss       vss  sg13_lv_nmos  w=4u     l=0.5u   ng=1    $ half the sense current
xmbo_pdiode  vbo_turn    vbo_turn    vdd       vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ 50 uA
xmbo_pmirror vbo_gate    vbo_turn    vdd       vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ 50 uA
xmbo_sink    vbo_gate    ngate       vss       vss  sg13_lv_nmos  w=16u    l=1u     ng=4    $ two units
xcbo_comp    vdd         vbo_gate    cap_cmim  w=45u  l=45u                                 $ 3 pF, dominant pole
xmbo_pass    vbo         vbo_gate    vdd       vdd  sg13_lv_pmos  w=240u   l=0.25u  ng=48   $ wide for 85 mV at slow_hot, L for leakage
xcbo         vbo         vss         cap_cmim  w=18u  l=18u                                 $ 0.5 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw1     pgate       vss         cparasitic  c=40f
xw2     pcasc       vss         cparasitic  c=40f
xw3     ngate       vss         cparasitic  c=15f
xw4     ncasc       vss         cparasitic  c=5f
xw5     vw_gate     vss         cparasitic  c=5f
xw6     vbo_gate    vss         cparasitic  c=5f

.ends budiq_bias
