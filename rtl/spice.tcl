set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set models  $stdcell/spice/sg13g2_stdcell.spice
set pins    {CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L WAKE SETTLE DLY_RST}

# KIT PORT ORDER
# Every cell becomes a blackbox with the ports of its .subckt, supplies left out,
# so that write_spice lists each instance's nets as the kit's netlist expects.
set stubs ""
set file [open $models r]
foreach line [split [read $file] "\n"] {
  if {[regexp {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell ports]} {
    set signals [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    if {[lrange $ports end-1 end] ne {VDD VSS}} { error "$cell: supplies are not the last ports" }
    append stubs "(* blackbox *)\nmodule $cell ([join $signals {, }]);\n"
    foreach signal $signals { append stubs "  inout $signal;\n" }
    append stubs "endmodule\n"
  }
}
close $file
set file [open $work/kit_ports.v w]
puts -nonewline $file $stubs
close $file
yosys design -reset
yosys read_verilog -lib $work/kit_ports.v
# the caller sets netlist_in (Verilog), spice_out and work (intermediate files)
yosys read_verilog $netlist_in
yosys hierarchy -check -top isotol_logic
yosys write_spice -pos VDD -neg VSS $work/isotol_logic.cells.spice

# SUBCIRCUIT
# The macro's pins in their fixed order, supplies first; each instance gets VDD VSS last.
set file [open $netlist_in r]
set gates [read $file]
close $file
if {![regexp {module isotol_logic\s*\(([^)]*)\)} $gates -> declared]} { error "no module isotol_logic in $netlist_in" }
if {[lsort [split [regsub -all {\s} $declared {}] ,]] ne [lsort $pins]} { error "pins $declared differ from $pins" }

set file [open $work/isotol_logic.cells.spice r]
set lines [split [read $file] "\n"]
close $file
set netlist "* isotol_logic, sg13g2 standard cells, from $netlist_in\n.subckt isotol_logic VDD VSS [join $pins { }]\n"
set instances 0
foreach line $lines {
  if {$line eq "" || [string index $line 0] eq "*"} { continue }
  if {[string index $line 0] ne "X"} { error "unexpected element in the netlist: $line" }
  set words [split $line " "]
  append netlist "[join [lrange $words 0 end-1] { }] VDD VSS [lindex $words end]\n"
  incr instances
}
append netlist ".ends isotol_logic\n"
if {$instances == 0} { error "no instance in the netlist" }
set file [open $spice_out w]
puts -nonewline $file $netlist
close $file
