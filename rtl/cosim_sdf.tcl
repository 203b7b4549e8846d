# ============================================================================
# cosim_sdf.tcl  SDF of the phase generator at one Liberty corner
# ============================================================================

# Design
read_liberty $::env(SDF_LIBERTY)
read_verilog $::env(SDF_NETLIST)
link_design phase_gen

# Pins and loads
# Each phase line and cmrst takes two phase_driver inputs, bias_en the enable
# gates of bias_gen and the six OTAs. sample and ready leave the IP unloaded.
create_clock -name clk -period 62.5 [get_ports clk]
set_input_transition 0.5   [get_ports {clk en}]
set_load             0.015 [get_ports {p1 p2 p3 p4 cmrst}]
set_load             0.040 [get_ports bias_en]
set_load             0.001 [get_ports {ready sample}]

write_sdf -include_typ -no_timestamp -no_version -digits 4 $::env(SDF_OUT)
