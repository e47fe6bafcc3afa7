yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# plain gates only, so the transistor netlist stays easy to read and check
set keep {inv_1 buf_1 nand2_1 nor2_1 nand3_1 nor3_1 and2_1 or2_1 xor2_1 xnor2_1}
set dont_use {}
set handle [open $liberty]
foreach {match name} [regexp -all -inline {cell\s*\(\s*"?sky130_fd_sc_hd__(\w+)"?\s*\)} [read $handle]] {
    if {[lsearch -exact $keep $name] < 0} {
        lappend dont_use -dont_use sky130_fd_sc_hd__$name
    }
}
close $handle

read_slang rtl/righolt_seq.sv
synth -flatten -top righolt_seq

dfflibmap -liberty $liberty
# share one pd inverter across every reset pin
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -undriven -zero
splitnets -ports
opt_clean -purge

stat -liberty $liberty
write_verilog -noattr build/rtl/righolt_seq.v
