# ----------------------------------------------------------------------------------------------
# kaus2d_seq.tcl  Yosys mapping of kaus2d_seq to sg13g2_stdcell
# ----------------------------------------------------------------------------------------------
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Synthesis at the typical corner
read_slang rtl/kaus2d_seq.sv --top kaus2d_seq
hierarchy -top kaus2d_seq
synth -top kaus2d_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib

# Constants become tie cells, so the transistor netlist has no floating gate
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

# Netlists
tee -o build/rtl/kaus2d_seq.stat stat -liberty $lib
write_verilog -noattr build/rtl/kaus2d_seq.v
write_json build/rtl/kaus2d_seq.json
