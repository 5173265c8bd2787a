# SULCA logic synthesis
# Usage: yosys -c flow/synth.tcl; writes build/logic/sulca_logic_cells.v
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read the kit cells as black boxes, for the clock gate, then the logic
read_liberty -lib $liberty
read_slang rtl/sulca_clock_gate.sv rtl/sulca_logic.sv --top sulca_logic
hierarchy -top sulca_logic

# map onto the kit cells
synth -top sulca_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
stat -liberty $liberty

file mkdir build/logic
write_verilog -noattr -noexpr build/logic/sulca_logic_cells.v
