BUDIQ ac: gain to I and Q, S11, and the VC of the 5.20 GHz subband
* ==============================================================================
* ac.sp    Gain, input match and trimmed VC at 5.2 GHz
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

.include core_fixture.inc

.control
setplot const
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include vc_trim.inc

ac lin 51 5.0e9 5.5e9
let vin   = v(rf_p) - v(rf_n)
let iin   = (1 - vin) / 100
let zin   = vin / iin
let s11   = db(mag((zin - 100) / (zin + 100)))
let gi    = db(mag((v(i_p) - v(i_n)) / vin))
let gq    = db(mag((v(q_p) - v(q_n)) / vin))
meas ac gain_i_db find gi at=5.2e9
meas ac gain_q_db find gq at=5.2e9
meas ac s11_db max s11 from=5.15e9 to=5.35e9
echo "vc = $&const.trim_vc"
echo "vc_on_rail = $&const.trim_on_rail"
echo "irr_trim_db = $&const.trim_irr_db"
.endc

.end
