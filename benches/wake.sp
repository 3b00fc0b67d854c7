BUDIQ wake: whole macro with its sequencer, from power-down to ready
* ==============================================================================
* wake.sp    Wake-up with a -40 dBm tone at 5.2 GHz
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply through the package and grid
* ------------------------------------------------------------------------------

vsup   sup    0      {vdd}
rsup   sup    vdd_r  1
lsup   vdd_r  vdd    0.5n

* ------------------------------------------------------------------------------
* Clock, reset, power-down and VC through real source impedances
* ------------------------------------------------------------------------------

vclk   clk_s   0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk   clk_s   clk    100
vrst   rst_s   0  {vdd}
rrst   rst_s   rst_n  100
vpd    pd_s    0  pwl(0 {vdd} 30n {vdd} 30.1n 0)
rpd    pd_s    pd     100
vvc    vc_s    0  0.6
rvc    vc_s    vc     1k

* ------------------------------------------------------------------------------
* -40 dBm at 5.2 GHz from 100 ohm differential (8.94 mV peak EMF)
* ------------------------------------------------------------------------------

vtonep tone_sp  0     sin(0 4.472m 5.2e9 0 0 0)
vtonen tone_sn  0     sin(0 4.472m 5.2e9 0 0 180)
rtonep tone_sp  rf_p  50
rtonen tone_sn  rf_n  50

* ------------------------------------------------------------------------------
* Macro and mixer loads
* ------------------------------------------------------------------------------

xmacro vdd 0 rf_p rf_n i_p i_n q_p q_n vc clk rst_n pd ready  budiq

* Varactor well junction, as in core_fixture.inc
xjw    xmacro.xcore.xqgen.w  0  ddnwpsub  w=23.1u  l=17.73u

cl_ip  i_p    0  50f
cl_in  i_n    0  50f
cl_qp  q_p    0  50f
cl_qn  q_n    0  50f
xw_ip  i_p    0  cparasitic  c=10f
xw_in  i_n    0  cparasitic  c=10f
xw_qp  q_p    0  cparasitic  c=10f
xw_qn  q_n    0  cparasitic  c=10f
cl_rdy ready  0  5f

* Trapezoidal integration: gear at 12 ps damps the 5.2 GHz tone by 2 dB.
* KLU: the default solver spends seconds on each factorisation of the
* extracted core's matrix
.options method=trap klu

.control
* trim.inc holds the VC of the 5.20 GHz subband, found on an awake core by
* tools/wake_bench.py, because the macro's own operating point is asleep
setplot const
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include trim.inc
echo "vc = $&const.trim_vc"

* Transient from the power-down state, to 45 ns after ready
save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(ready) v(pd) v(sup) i(vsup)
tran 12p 320n 0 12p
let supply_power = -v(sup) * i(vsup)
meas tran supply_w avg supply_power from=300n to=320n
let power_mw = supply_w * 1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(i_p)-v(i_n) v(q_p)-v(q_n) v(rf_p)-v(rf_n) v(ready) v(pd)
.endc

.end
