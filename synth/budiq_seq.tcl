# ==============================================================================
# budiq_seq.tcl    Synthesis of the sequencer to sg13g2 cells
# ==============================================================================

yosys -import

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set, so the kit's Liberty cannot be found"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/synth

read_liberty -lib $liberty
read_slang rtl/budiq_seq.sv --top budiq_seq
hierarchy -check -top budiq_seq
synth -top budiq_seq -flatten

# Register and gate mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

write_verilog -noattr $out/budiq_seq.v
write_json $out/budiq_seq.json
