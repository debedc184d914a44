yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $root/build

# cells kept out of the mapping
set dont_use {}
foreach pattern {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang --top cal_ctrl $root/rtl/cal_ctrl.sv

synth -top cal_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# tie cells for constants, and a buffer wherever two ports share a net
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
tee -o $build/cal_ctrl_stat.txt stat -liberty $liberty

write_verilog -noattr $build/cal_ctrl.v
write_json $build/cal_ctrl.json
