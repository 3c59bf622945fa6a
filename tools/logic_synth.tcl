# ------------------------------------------------------------------------------------------------
# logic_synth.tcl   Yosys mapping of todlc_logic to sky130_fd_sc_hd
# ------------------------------------------------------------------------------------------------
yosys -import

set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# ------------------------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang -DSYNTHESIS -f rtl/files.f --top todlc_logic
hierarchy -check -top todlc_logic

# ------------------------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------------------------
synth -top todlc_logic -flatten

# no latch inferred
select -assert-none {t:$dlatch t:$_DLATCH_* t:$_DLATCHSR_*}

# ------------------------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------------------------
# Power-gating cells are left to the flow
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# only kit cells, none of them a latch
select -assert-none {t:$* t:*__dlx* t:*__dlr*}
check -assert

# ------------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------------
tee -o build/synth/stat.txt stat -liberty $liberty
write_verilog -noattr build/synth/todlc_logic.v
puts "latches = 0"
