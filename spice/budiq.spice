* ==============================================================================
* budiq.spice    BUDIQ top level: analog core and sequencer
* ==============================================================================

.include ind_q10.spice
.include budiq_lna.spice
.include budiq_qgen.spice
.include budiq_bias.spice
.include ../build/synth/budiq_seq.spice

* ------------------------------------------------------------------------------
* Analog core: LNA, quadrature generator, bias and the eight inductors
* ------------------------------------------------------------------------------

.subckt budiq_core vdd vss rf_p rf_n i_p i_n q_p q_n vc en pre

xlna   vdd vss gate_p gate_n src_p src_n tail dp dn ibias pre  budiq_lna
xqgen  vdd vss dp dn la lb vc vw i_p i_n q_p q_n vbn vbo pre  budiq_qgen
xbias  vdd vss en ibias vbn vbo vw  budiq_bias

* Lumped inductors. Lg sets the match between its centre for the bare pins
* and for pins behind a 1 nH bond wire, a pad and ESD diodes, whose series
* reactance it absorbs.
xlg_p  rf_p   gate_p  ind_q10  l=2.7n
xlg_n  rf_n   gate_n  ind_q10  l=2.7n
xls_p  src_p  tail    ind_q10  l=0.5n
xls_n  src_n  tail    ind_q10  l=0.5n
xlt    tail   vss     ind_q10  l=5n                  $ tail, 16 ohm and 80 mV of DC drop at 5 mA
xld_p  vdd    dp      ind_q10  l=4.0n
xld_n  vdd    dn      ind_q10  l=4.0n
xl     la     lb      ind_q10  l=3.06n

* Supply decoupling, 20 pF behind 1.5 ohm. Less leaves the supply's own
* impedance in the loop's balance at 5.2 GHz. Without the loss the decoupling
* resonates with a low-loss on-chip grid (0.2 ohm, 20 to 200 pH) in or near
* the band, and the phase error that this leaves cannot be trimmed.
* One resistor serves the four capacitors, because four rppd instances here
* more than doubled the time of every bench's first operating point.
xdec1  dec   vss   cap_cmim  w=57.7u  l=57.7u
xdec2  dec   vss   cap_cmim  w=57.7u  l=57.7u
xdec3  dec   vss   cap_cmim  w=57.7u  l=57.7u
xdec4  dec   vss   cap_cmim  w=57.7u  l=57.7u
xrdec  vdd   dec   vss  rppd  w=160u  l=0.65u             $ 1.5 ohm, near sqrt(50 pH / 20 pF)

* Wires between the blocks
xwdp   dp  vss  cparasitic  c=15f
xwdn   dn  vss  cparasitic  c=15f

.ends budiq_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt budiq vdd vss rf_p rf_n i_p i_n q_p q_n vc clk rst_n pd ready

xcore  vdd vss rf_p rf_n i_p i_n q_p q_n vc bias_en pre  budiq_core
xseq   clk rst_n pd bias_en pre ready vdd vss  budiq_seq

.ends budiq
