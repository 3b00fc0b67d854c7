BUDIQ level: image rejection against input level
* ==============================================================================
* level.sp    Image rejection against input level, 5.20 GHz trim
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

.include core_fixture.inc

* Tone level, peak EMF on each pin (1.41 mV is -50 dBm), read back from a
* dummy source because the control section cannot read a parameter
.param level=1.414m
vlevel  level_node  0  {level}
rlevel  level_node  0  1k

* KLU: the default solver spends seconds on each factorisation of the
* extracted core's matrix
.options method=trap reltol=1e-4 klu

.control
* trim.inc holds the VC of the 5.20 GHz subband, written by tools/trimmed_deck.py
setplot const
let level   = 0
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include trim.inc
echo "vc = $&const.trim_vc"
op
let const.level = v(level_node)
destroy
set wr_singlescale
set wr_vecnames

* Settled jQ/I at 5.2 GHz from .ac
ac lin 1 5.2e9 5.2e9
let z_settled = j(1) * (v(q_p) - v(q_n)) / (v(i_p) - v(i_n))
let z_re = real(z_settled)
let z_im = imag(z_settled)
wrdata level_ac.txt z_re z_im
destroy

* Small tone first, then the level under test. Only named nets are saved,
* because the extraction renumbers the core's devices.
save v(i_p) v(i_n) v(q_p) v(q_n)
alter @vrfp[sin] = [ 0 1.414m 5.2e9 0 0 0 ]
alter @vrfn[sin] = [ 0 1.414m 5.2e9 0 0 180 ]
tran 10p 30n 0 10p
wrdata level_small.txt v(i_p)-v(i_n) v(q_p)-v(q_n)
destroy
alter @vrfp[sin] = [ 0 $&const.level 5.2e9 0 0 0 ]
alter @vrfn[sin] = [ 0 $&const.level 5.2e9 0 0 180 ]
tran 10p 30n 0 10p
wrdata level_large.txt v(i_p)-v(i_n) v(q_p)-v(q_n)
.endc

.end
