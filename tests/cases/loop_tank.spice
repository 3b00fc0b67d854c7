* ==============================================================================
* loop_tank.spice    Transconductor loop with a known peak gain
* ==============================================================================

* At resonance the tank is purely resistive, so the peak loop gain is
* gm * load exactly. Q is about 0.5, which keeps the peak broad.
.subckt gm_cell d g s b
gcell  d  s  g  s  1m
.ends gm_cell

.subckt tank_loop ref load=2k
xamp   node  node  ref  ref  gm_cell
rtank  node  ref   {load}
ltank  node  ref   1m
ctank  node  ref   62.5p
.ends tank_loop
