BUDIQ wake: whole macro with its sequencer, from power-down to ready
* ==============================================================================
* wake.sp    Wake-up with a -40 dBm tone at 5.2 GHz
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2
.param t_release=50n

* ------------------------------------------------------------------------------
* Supply through the package and grid
* ------------------------------------------------------------------------------

vsup   sup    0      {vdd}
rsup   sup    vdd_r  0.2
lsup   vdd_r  vdd    0.1n

* ------------------------------------------------------------------------------
* Clock, reset and power-down through 100 ohm with 100 ps edges
* ------------------------------------------------------------------------------

vclk   clk_s   0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk   clk_s   clk    100
vrst   rst_s   0  {vdd}
rrst   rst_s   rst_n  100

* pd is the sum of a falling step at t_release and an offset. The offset holds
* pd low for the operating point of the VC scan and is zero for the transient.
vpd    pd_s    pd_o   pwl(0 {vdd} {t_release} {vdd} {t_release+100p} 0)
vpdoff pd_o    0      dc 0
rpd    pd_s    pd     100

vvc    vc_s    0  0.6
rvc    vc_s    vc     1k

* ------------------------------------------------------------------------------
* -40 dBm at 5.2 GHz from 100 ohm differential (8.94 mV peak EMF)
* ------------------------------------------------------------------------------

vrfp   rf_sp  0     dc 0  ac 0.5      sin(0 4.472m 5.2e9 0 0 0)
vrfn   rf_sn  0     dc 0  ac 0.5 180  sin(0 4.472m 5.2e9 0 0 180)
rrfp   rf_sp  rf_p  50
rrfn   rf_sn  rf_n  50

* ------------------------------------------------------------------------------
* Macro and mixer loads
* ------------------------------------------------------------------------------

xdut   vdd 0 rf_p rf_n i_p i_n q_p q_n vc clk rst_n pd ready  budiq

cl_ip  i_p  0  50f
cl_in  i_n  0  50f
cl_qp  q_p  0  50f
cl_qn  q_n  0  50f
xw_ip  i_p  0  cparasitic  c=10f
xw_in  i_n  0  cparasitic  c=10f
xw_qp  q_p  0  cparasitic  c=10f
xw_qn  q_n  0  cparasitic  c=10f
cl_rdy ready 0  5f

* The sequencer's registers are bistable with pd low and no clock edge, so the
* operating point of the VC scan is steered to the awake state.
.nodeset v(xdut.bias_en)={vdd} v(xdut.pre)=0 v(ready)={vdd}

.control
* VC scan with pd held low
op
let const.vsupply = v(sup)
alter vpdoff dc = -$&const.vsupply
setplot const
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include vc_trim.inc
op
let awake_bias_en = v(xdut.bias_en)
print awake_bias_en
echo "vc = $&const.trim_vc"

* Transient from the power-down state
alter vpdoff dc = 0
save v(i_p) v(i_n) v(q_p) v(q_n) v(rf_p) v(rf_n) v(ready) v(sup) i(vsup)
tran 12p 450n 0 12p
meas tran supply_w avg par('-v(sup)*i(vsup)') from=400n to=450n
let power_mw = supply_w * 1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(i_p)-v(i_n) v(q_p)-v(q_n) v(rf_p)-v(rf_n) v(ready)
.endc

.end
