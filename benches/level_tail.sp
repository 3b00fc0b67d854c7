BUDIQ level_tail: drive tail current and headroom against input level
* ==============================================================================
* level_tail.sp    Drive tail against input level, schematic core
* ==============================================================================

.include ../spice/budiq.spice
.param vdd=1.2

.include core_fixture.inc

* Tone level, peak EMF on each pin (1.41 mV is -50 dBm), read back from a
* dummy source because the control section cannot read a parameter
.param level=1.414m
vlevel  level_node  0  {level}
rlevel  level_node  0  1k

.options method=trap reltol=1e-4 klu

.control
* trim.inc holds the VC of the 5.20 GHz subband, written by tools/trimmed_deck.py
setplot const
let level   = 0
let trim_f1 = 5.20e9
let trim_f2 = 5.25e9
.include trim.inc
echo "vc = $&const.trim_vc"
set wr_singlescale
set wr_vecnames

* Tail headroom at the operating point. The devices are probed by their
* schematic names, so this deck needs --schematic.
op
let const.level = v(level_node)
let tail_vds    = v(xdut.la)
let tail_vdsat  = @n.xdut.xqgen.xm_tail_p.nsg13_lv_nmos[vdss]
wrdata level_op.txt tail_vds tail_vdsat
destroy

* Drive follower under the level under test
save v(xdut.la) @n.xdut.xqgen.xm_drive_p.nsg13_lv_nmos[ids]
alter @vrfp[sin] = [ 0 $&const.level 5.2e9 0 0 0 ]
alter @vrfn[sin] = [ 0 $&const.level 5.2e9 0 0 180 ]
tran 10p 30n 0 10p
wrdata level_tail.txt v(xdut.la) @n.xdut.xqgen.xm_drive_p.nsg13_lv_nmos[ids]
.endc

.end
