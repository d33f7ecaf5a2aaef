# Wake-up sequencer to kit standard cells, run from the project root by make
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl

# The clock gate comes in as a Liberty black box, so read_slang takes it as one
read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer

synth -top wake_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate

check -assert
tee -o $out/wake_sequencer.stat stat -liberty $liberty
write_verilog -noattr $out/wake_sequencer.v
write_json $out/wake_sequencer.json
