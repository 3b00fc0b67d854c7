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
xmp1    mid1        pgate       vdd       vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2    $ unit, 25 uA, W/L 20 for headroom at 1.08 V
xmpc1   ngate       pcasc       mid1      vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2    $ cascode at unit density
xmn1    ngate       ngate       vss       vss  sg13_lv_nmos  w=8u     l=1u     ng=2    $ unit of the ratio-4 pair, weak inversion
xmp2    mid2        pgate       vdd       vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2    $ unit
xmpc2   pgate       pcasc       mid2      vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2    $ cascode at unit density
xmnc2   pgate       ncasc       drain2    vss  sg13_lv_nmos  w=32u    l=1u     ng=8    $ wide for low vdsat at slow_hot
xmn2    drain2      ngate       source2   vss  sg13_lv_nmos  w=32u    l=1u     ng=8    $ four units
xrs     source2     vss         vss       rppd  w=1u    l=11.4u                        $ 25 uA at typical

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* The series switch opens this branch in power-down, so bias_diode may fall
* to vss there without drawing current.
xmpcbs  bias_top    en_b        vdd       vdd  sg13_lv_pmos  w=2u     l=0.13u          $ a few mV drop
xmpcb   bias_diode  bias_diode  bias_top  vdd  sg13_lv_pmos  w=5u     l=0.5u   ng=1    $ half unit, tracks the mirror VSG
xrcb    bias_diode  pcasc       vss       rppd  w=0.5u  l=30u                          $ about 0.19 V mirror drain headroom
xmncb   pcasc       ngate       vss       vss  sg13_lv_nmos  w=4u     l=1u     ng=1    $ half unit

* Regulated cascode, so that drain2 does not follow vdd
xmpra   ncasc       pgate       vdd       vdd  sg13_lv_pmos  w=2.5u   l=0.5u   ng=1    $ quarter unit load
xmnra   ncasc       drain2      vss       vss  sg13_lv_nmos  w=4u     l=1u     ng=1    $ holds drain2 near 0.32 V

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
xmps    sense       pgate       vdd       vdd  sg13_lv_pmos  w=2.5u   l=0.5u   ng=1    $ quarter unit, releases near 1/5 current
xmpsc   start       pcasc       sense     vdd  sg13_lv_pmos  w=2.5u   l=0.5u   ng=1    $ sense passes a cascode like the core
xmnw    start       vdd         vss       vss  sg13_lv_nmos  w=0.15u  l=20u            $ about 1 uA, under the sense current
xmkp    kick        start       vdd       vdd  sg13_lv_pmos  w=0.5u   l=0.13u          $ inverter
xmkn    kick        start       vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u          $ inverter
xmsus   inject      en_b        vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ cuts the injection in power-down
xmsu    ngate       start       inject    vdd  sg13_lv_pmos  w=1u     l=0.5u           $ about 55 uA into ngate
xmsunc  ncasc       start       inject    vdd  sg13_lv_pmos  w=1u     l=0.13u          $ lifts ncasc while starting

* Kick is also high in power-down, because the sense branch is off while
* pgate is pulled to vdd, so this clamp holds pcasc at vss there too.
xmclp   pcasc       kick        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ sinks the 40 uA of xrcb while starting

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xmpupg  pgate       en          vdd       vdd  sg13_lv_pmos  w=1u     l=0.13u          $ switch
xmpdng  ngate       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdnc  ncasc       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdbn  vbn         en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdbo  vbo         en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdw   vw          en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ switch
xmpdib  ibias       en_b        vss       vss  sg13_lv_nmos  w=1u     l=0.13u          $ empties the LNA's gate bias at once

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xmpib   mid_ib      pgate       vdd       vdd  sg13_lv_pmos  w=40u    l=0.5u   ng=8    $ four units, 100 uA
xmpcib  ibias       pcasc       mid_ib    vdd  sg13_lv_pmos  w=40u    l=0.5u   ng=8    $ cascode at unit density

xmpbn   mid_bn      pgate       vdd       vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ two units, 50 uA
xmpcbn  vbn         pcasc       mid_bn    vdd  sg13_lv_pmos  w=20u    l=0.5u   ng=4    $ cascode at unit density
xmnbn   vbn         vbn         vss       vss  sg13_lv_nmos  w=4u     l=0.5u   ng=1    $ tail unit

* vw and vbo are each a VGS plus a PTAT drop, which holds them near their
* levels over temperature. Both sit too high for a cascoded source at 1.08 V.
* vw has four units so that it can charge the 6 pF on the varactor's well
* within the precharge time.
xmpw    vw          pgate       vdd       vdd  sg13_lv_pmos  w=40u    l=0.5u   ng=8    $ four units, uncascoded for headroom at 1.08 V
xrw     vw          vw_diode    vss       rppd  w=2u    l=32u                          $ 0.85 V at typical
xmnw2   vw_diode    vw_diode    vss       vss  sg13_lv_nmos  w=16u    l=0.5u   ng=4    $ VGS offsets the PTAT drop of xrw
xcw     vw          vss         cap_cmim  w=18u  l=18u                                 $ 0.5 pF, small so that vw settles quickly

xmpbo   vbo         pgate       vdd       vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=2    $ unit, uncascoded for headroom at 1.08 V
xrbo    vbo         vbo_diode   vss       rppd  w=0.5u  l=40u                          $ 0.95 V at typical
xmnbo   vbo_diode   vbo_diode   vss       vss  sg13_lv_nmos  w=4u     l=0.5u   ng=1    $ VGS offsets the PTAT drop of xrbo
xcbo    vbo         vss         cap_cmim  w=18u  l=18u                                 $ 0.5 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw1     pgate       vss         cparasitic  c=20f
xw2     pcasc       vss         cparasitic  c=20f
xw3     ngate       vss         cparasitic  c=10f
xw4     ncasc       vss         cparasitic  c=5f

.ends budiq_bias
