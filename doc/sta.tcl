# Timing of the routed block

# Read the routed block, and the kit's cells so that their Liberty cells have masters
read_db build/block/cml_block.odb
read_lef -library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

# Read the kit's Liberty first, since OpenSTA takes the units of every command from the first file.
# make sta names build/lib/cml_tt.lib in CML_LIBERTY, so that it times what was just built.
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(CML_LIBERTY)]} {
  read_liberty $::env(CML_LIBERTY)
} else {
  read_liberty lib/cml_tt.lib
}
report_units

# Extract the routed wires. The timer takes them only through a SPEF file, so write one and read it back.
file mkdir build/sta
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef build/sta/cml_block.spef
read_spef build/sta/cml_block.spef

# Define the differential clock at 20 GHz, CK_N high while CK is low
set period 0.05
create_clock -name CK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CK]
create_clock -name CK_N -period $period -waveform [list [expr {$period / 2}] $period] [get_ports CK_N]
set_propagated_clock [all_clocks]

# Drive the inputs with 20 ps edges, and load each output with one buffer input and 10 fF
set_input_transition 0.02 [get_ports {CK CK_N D0 D0_N D1 D1_N}]
set_input_delay 0 -clock CK [get_ports {D0 D0_N D1 D1_N}]
set buffer_input [get_property [get_lib_pins cml_tt/cml_buf_x1/A] capacitance]
set_load [expr {$buffer_input + 0.010}] [get_ports {Y Y_N}]

# Report the worst paths, then the pin nearest its slew and load limits
report_checks -path_delay min_max -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -digits 4
