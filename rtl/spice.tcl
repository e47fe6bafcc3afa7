yosys -import

# paths can be changed for the unit tests
proc setting {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}
set netlist [setting SEQ_NETLIST build/rtl/righolt_seq.v]
set spice [setting SEQ_SPICE build/rtl/righolt_seq.spice]
set top [setting SEQ_TOP righolt_seq]
set kit [setting SEQ_CELLS $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]

# blackboxes in the kit's port order, which write_spice follows
set handle [open $kit]
set text [regsub -all {\n\+} [read $handle] " "]
close $handle
set blackboxes [open $spice.cells.v w]
set count 0
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set pins {}
        foreach port $ports {
            if {[string first = $port] < 0} { lappend pins $port }
        }
        puts $blackboxes "module $name ([join $pins {, }]);"
        foreach pin $pins { puts $blackboxes "  inout $pin;" }
        puts $blackboxes "endmodule"
        incr count
    }
}
close $blackboxes
if {$count == 0} { error "no .subckt lines in $kit" }

read_verilog -lib $spice.cells.v
read_verilog $netlist
hierarchy -check -top $top

# supply pins on two new ports, as the analog top connects them
add -input VDD 1 $top
add -input VSS 1 $top
tee -q -o $spice.cells.txt select -list t:sky130_fd_sc_hd__*
yosys cd $top
set handle [open $spice.cells.txt]
foreach line [split [read $handle] "\n"] {
    if {[regexp "^$top/(\\S+)\$" $line -> cell]} {
        connect -port $cell VPWR VDD
        connect -port $cell VPB VDD
        connect -port $cell VGND VSS
        connect -port $cell VNB VSS
    }
}
close $handle
yosys cd

# write_spice leaves the top module unwrapped, so it loses its top mark first
setattr -mod -unset top $top
write_spice -pos VDD -neg VSS $spice.part

# a pin left open comes out as an _NC node, which must never reach ngspice
set handle [open $spice.part]
set written [read $handle]
close $handle
if {[regexp {\m_NC\w*} $written open]} {
    error "$netlist: open cell pin written as $open"
}
file rename -force $spice.part $spice
