# ============================================================
# synth.tcl: Yosys synthesis of lane_logic for sky130hd
# ============================================================

yosys -import

set rtl     [file dirname [file normalize [info script]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The clock gate cell comes from the Liberty as a black box
read_liberty -lib $liberty
read_slang -F $rtl/files.f --top lane_logic

# The flow's own exclusions: probes and multi-domain cells
set dont_use {-dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*}

synth -top lane_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean

# No latch but the clock gates, no generic cell left
select -assert-none t:\$_DLATCH* t:\$dlatch* t:\$_SR*
select -assert-none t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__dlclkp_1 %d
select -assert-none t:\$_*_ t:\$* %u
select -assert-count 2 t:sky130_fd_sc_hd__dlclkp_1

check -assert

# rst_n reaches the three reset synchronisers' six flops only, and each clock gate's
# enable is a flop on the gate's own clock
set gates   t:sky130_fd_sc_hd__dlclkp_1
set enables [list $gates {%x:+[GATE]} w:* %i {%ci1:+[Q]} c:* %i]
select -assert-count 6 w:rst_n %co1 c:* %i
select -assert-count 6 w:rst_n %co1 t:sky130_fd_sc_hd__dfrtp_* %i
select -assert-count 2 {*}$enables t:sky130_fd_sc_hd__df* %i
select -assert-count 2 $gates {%x:+[CLK]} w:* %i
select -assert-count 2 {*}$enables {%x:+[CLK]} $gates {%x:+[CLK]} %u w:* %i

# Results under build/synth unless SYNTH_OUT says otherwise
set out build/synth
if {[info exists ::env(SYNTH_OUT)]} {
  set out $::env(SYNTH_OUT)
}
file mkdir $out
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/lane_logic.v

set report [open $out/stat.txt r]
set text [read $report]
close $report
if {![regexp {(\d+)\s+\S+\s+cells\n} $text -> cells]} {
  error "no cell count in $out/stat.txt"
}
puts "cells = $cells"
