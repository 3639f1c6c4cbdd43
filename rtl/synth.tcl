set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set models  $stdcell/spice/sg13g2_stdcell.spice
set out     build/logic
set pins    {CLK PD BIAS_OK THR0 THR1 THR2 THR3 TRIM COMP FIRE_S FIRE_L WAKE SETTLE DLY_RST}

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_slang rtl/isotol_logic.sv
yosys hierarchy -check -top isotol_logic
# no FSM recoding: SETTLE is decoded from the state bits as written
yosys synth -top isotol_logic -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# split buses so that no net keeps two names (write_spice would join them by a 0 V source)
yosys splitnets
yosys opt_clean -purge
yosys check -assert
yosys tee -q -o $out/isotol_logic.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/isotol_logic.v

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
set file [open $out/kit_ports.v w]
puts -nonewline $file $stubs
close $file
yosys read_verilog -lib -overwrite $out/kit_ports.v
yosys write_spice -pos VDD -neg VSS $out/isotol_logic.cells.spice

# SUBCIRCUIT
# The macro's pins in their fixed order, supplies first; each instance gets VDD VSS last.
set file [open $out/isotol_logic.v r]
set gates [read $file]
close $file
if {![regexp {module isotol_logic\(([^)]*)\)} $gates -> declared]} { error "no module isotol_logic in the gate netlist" }
if {[regsub -all {\s} $declared {} ] ne [join $pins ,]} { error "pin order $declared differs from $pins" }

set file [open $out/isotol_logic.cells.spice r]
set lines [split [read $file] "\n"]
close $file
set netlist "* isotol_logic, sg13g2 standard cells\n.subckt isotol_logic VDD VSS [join $pins { }]\n"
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
set file [open $out/isotol_logic.spice w]
puts -nonewline $file $netlist
close $file
