BUDIQ chain: gain of each stage at 5.2 GHz, trimmed at the 5.20 GHz subband
* ==============================================================================
* chain.sp    Gain chain from the RF pins to I and Q
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

.include core_fixture.inc

* KLU, as in the trim: the default solver reorders the extracted core's matrix
* for about 20 s a run
.options klu

.control
* trim.inc holds the VC of the 5.20 GHz subband, written by tools/trimmed_deck.py
setplot const
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include trim.inc

* Differential drive, 1 V EMF
ac lin 1 5.2e9 5.2e9

* Differential phasors
let pins   = v(rf_p) - v(rf_n)
let drains = v(xdut.dp) - v(xdut.dn)
let drive  = v(xdut.la) - v(xdut.xqgen.d_n)
let tap_i  = v(xdut.lb) - v(xdut.xqgen.y)
let tap_q  = v(xdut.xqgen.y) - v(xdut.xqgen.z)
let out_i  = v(i_p) - v(i_n)
let out_q  = v(q_p) - v(q_n)

* Stage gains
let lna_db      = db(drains / pins)
let drive_db    = db(drive / drains)
let loop_i_db   = db(tap_i / drive)
let loop_q_db   = db(tap_q / drive)
let out_i_db    = db(out_i / tap_i)
let out_q_db    = db(out_q / tap_q)
let drains_i_db = db(out_i / drains)
let drains_q_db = db(out_q / drains)
let gain_i_db   = db(out_i / pins)
let gain_q_db   = db(out_q / pins)

echo "vc = $&const.trim_vc"
echo "lna_db = $&lna_db"
echo "drive_db = $&drive_db"
echo "loop_i_db = $&loop_i_db"
echo "loop_q_db = $&loop_q_db"
echo "drains_i_db = $&drains_i_db"
echo "drains_q_db = $&drains_q_db"
echo "out_i_db = $&out_i_db"
echo "out_q_db = $&out_q_db"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
.endc

.end
