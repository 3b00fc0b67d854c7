Tank loop with a peak gain of 2
* ==============================================================================
* loop_tank_high.sp    Known answer of +6.02 dB
* ==============================================================================

.include loop_tank.spice
xdut  0  tank_loop  load=2k
.end
