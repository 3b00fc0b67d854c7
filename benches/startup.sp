BUDIQ startup: bias reference after a supply ramp and after enable
* ==============================================================================
* startup.sp    Bias start-up after supply ramp and enable
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------

vsup   sup    0      pwl(0 0 1u {vdd})
rsup   sup    vdd_r  1
lsup   vdd_r  vdd    0.5n

* Enable follows the ramp, falls at 2 us and rises again at 4 us, so the
* second start begins from the fully pulled power-down state.
ven    en_s   0      pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
ren    en_s   en     1k
vpre   pre_s  0      0
rpre   pre_s  pre    1k
vvc    vc_s   0      0.6
rvc    vc_s   vc     1k

rrfp   rf_p   0      50
rrfn   rf_n   0      50

* ------------------------------------------------------------------------------
* Core and mixer loads
* ------------------------------------------------------------------------------

xdut   vdd 0 rf_p rf_n i_p i_n q_p q_n vc en pre  budiq_core

cl_ip  i_p  0  50f
cl_in  i_n  0  50f
cl_qp  q_p  0  50f
cl_qn  q_n  0  50f

* ------------------------------------------------------------------------------
* Reference current in the LNA's mirror diode
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4
.control
save @n.xdut.xlna.xm0.nsg13_lv_nmos[ids] i(vsup)
tran 0.5n 4.5u
let iref = @n.xdut.xlna.xm0.nsg13_lv_nmos[ids]
meas tran ramp_ref  find iref  at=1.9u
meas tran wake_ref  find iref  at=4.06u
meas tran final_ref find iref  at=4.5u
meas tran down_idd  find i(vsup) at=3.9u
let ramp_ua  = ramp_ref * 1e6
let wake_ua  = wake_ref * 1e6
let final_ua = final_ref * 1e6
let down_ua  = -down_idd * 1e6
echo "iref_ua = $&ramp_ua"
echo "iref_ua = $&wake_ua"
echo "iref_final_ua = $&final_ua"
echo "idd_down_ua = $&down_ua"
.endc

.end
