set layout [readnet spice layout.spice]
set source [readnet spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $::env(LVS_NETLIST) $source
lvs "$layout $::env(LVS_TOP)" "$source $::env(LVS_TOP)" \
  $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.rpt -json
