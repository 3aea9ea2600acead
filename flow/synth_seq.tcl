yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq

# READ
read_slang rtl/squelch_seq.sv --top squelch_seq
hierarchy -check -top squelch_seq

# GENERIC SYNTHESIS
# Only NAND, NOR, inverters and two flop types are mapped, so the set of kit cells stays fixed.
synth -top squelch_seq -flatten
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
opt_merge
abc -g cmos2
opt_clean -purge

# KIT CELLS
read_liberty -lib $liberty
techmap -map flow/seq_cells.v
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/squelch_seq_stat.txt stat -liberty $liberty

# NETLISTS
write_verilog -noattr $out/squelch_seq_gl.v
write_json $out/squelch_seq_gl.json
