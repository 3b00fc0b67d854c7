* Two made-up cells whose port orders differ from the alphabet
.subckt cell_inv Y A VDD VSS
.ends
.subckt cell_dff Q CLK D VDD VSS
.ends
