# worst slack at each corner on the extracted parasitics, read by illorc.flow_report
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner"
  puts $out [format "worst slack max %.4f" [sta::worst_slack -max -scene $corner]]
  puts $out [format "worst slack min %.4f" [sta::worst_slack -min -scene $corner]]
}
close $out

# netlist for layout versus schematic
# Cells with no signal pin (taps and fill) are left out, since they carry no logic and the
# kit's netgen set-up ignores them in the layout. Antenna diodes stay in, to be compared.
set bare {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if { [$mterm getSigType] ni {POWER GROUND} } {
        set signal 1
        break
      }
    }
    if { !$signal } {
      lappend bare [$master getName]
    }
  }
}
write_verilog -include_pwr_gnd -remove_cells $bare $::env(RESULTS_DIR)/6_final_lvs.v
