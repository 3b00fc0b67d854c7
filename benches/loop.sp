BUDIQ bias loop gain at the operating point
* ==============================================================================
* loop.sp    Bias loop gain, broken by tools/loop_gain.py
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../spice/budiq_bias.spice

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsupply  supply  0       {vdd}
rsupply  supply  feed    0.5
lsupply  feed    vdd     1n
cdecap   vdd     0       100p
venable  enable  0       {vdd}
renable  enable  en      2k

* ------------------------------------------------------------------------------
* Bias under test
* ------------------------------------------------------------------------------
xdut  vdd  0  en  ibias  vbn  vbo  vw  budiq_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
vprobe   ibias   lnaref  0
xlna     lnaref  lnaref  0      0  sg13_lv_nmos  w=4u    l=0.5u  ng=1
xtails   tails   vbn     0      0  sg13_lv_nmos  w=640u  l=0.5u  ng=160
vtails   tails   0       0.3
xrwell   vw      well    0      rppd  w=0.5u  l=100u
xcwell   well    0       cap_cmim  w=14u  l=14u
xrgate   vbo     gates   0      rppd  w=0.5u  l=25u
xcgate   gates   0       cap_cmim  w=8u   l=8u

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The reference current is printed so that a dead operating point shows.
.control
op
let iref_ua = i(vprobe)*1e6
echo "iref_ua = $&iref_ua"
.endc

.end
