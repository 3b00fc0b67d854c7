* ==============================================================================
* ind_q10.spice    Lumped inductor, Q of 10 at 5.2 GHz
* ==============================================================================

* Series loss sized for Q = wL/R = 10 at 5.2 GHz. The resistor is noisy on
* purpose, so that .noise counts the inductor's loss.
.subckt ind_q10 a b l=1n
lcoil  a  mid  {l}
rloss  mid  b  {2*3.14159265*5.2e9*l/10}
.ends ind_q10
