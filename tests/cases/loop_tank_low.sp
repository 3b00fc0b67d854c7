Tank loop with a peak gain of 0.5
* ==============================================================================
* loop_tank_low.sp    Known answer of -6.02 dB
* ==============================================================================

.include loop_tank.spice
xdut  0  tank_loop  load=500
.end
