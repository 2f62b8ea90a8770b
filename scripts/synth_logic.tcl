# Logic synthesis to sky130_fd_sc_hd
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/logic
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources {}
foreach name {clock_gate counter sequencer tetcap_logic} {
    lappend sources $root/rtl/$name.sv
}
file mkdir $out

# Read the RTL
puts "synth_logic: reading the RTL"
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top tetcap_logic {*}$sources
hierarchy -check -top tetcap_logic

# Map to kit cells
# Probe and power-domain cells are kept out as in the kit's OpenROAD platform,
# and delay cells have no place in this logic.
puts "synth_logic: mapping to sky130_fd_sc_hd"
set dont_use {-dont_use *__probe_* -dont_use *__lpflow_* -dont_use *__clkdlybuf* -dont_use *__dlygate*}
synth -top tetcap_logic -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Buffer outputs that share a net
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

# Write the netlist and statistics
puts "synth_logic: writing $out"
write_verilog -noattr $out/tetcap_logic.v
write_json $out/tetcap_logic.json
tee -q -o $out/stat.txt stat -liberty $liberty

# Count flip-flops by clock
proc count_selected {args} {
    set listing [file tempfile path]
    close $listing
    select -write $path {*}$args
    set handle [open $path]
    set count [llength [split [string trim [read $handle]] "\n"]]
    close $handle
    file delete $path
    return $count
}

set free_running [count_selected w:clk {%co:+[CLK,CLK_N]} t:*__df* %i]
set gated [count_selected t:*__dlclkp* {%co:+[GCLK]} {%co:+[CLK]} t:*__df* %i]
set report [open $out/flops.txt w]
puts $report "free_running_flops = $free_running"
puts $report "gated_flops = $gated"
close $report
puts "free-running flip-flops: $free_running"
puts "gated flip-flops: $gated"
