set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/logic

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

# SPICE
set netlist_in $out/isotol_logic.v
set spice_out  $out/isotol_logic.spice
set work       $out
source rtl/spice.tcl
