# ============================================================================
# cosim_sdf.tcl  SDF of the phase generator at one Liberty corner
# ============================================================================

# Design
read_liberty $::env(SDF_LIBERTY)
read_verilog $::env(SDF_NETLIST)
link_design phase_gen

# Pins and loads
# The loads are the charge per edge of each line at typical as the logic
# benches load it (benches/line_load.sp): 50 to 53 fF on the phase lines and
# cmrst, of which 19 to 21 fF is the drawn den_cell's wiring, and 224 fF on
# bias_en. sample and ready leave the IP unloaded.
create_clock -name clk -period 62.5 [get_ports clk]
set_input_transition 0.5   [get_ports {clk en}]
set_load             0.052 [get_ports {p1 p2 p3 p4 cmrst}]
set_load             0.224 [get_ports bias_en]
set_load             0.001 [get_ports {ready sample}]

write_sdf -include_typ -no_timestamp -no_version -digits 4 $::env(SDF_OUT)
