# WORST SLACK AT EACH CORNER
sta::redirect_file_begin $::env(REPORTS_DIR)/6_corners.rpt
report_units
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    sta::report_line "corner $corner $side"
    report_checks -corner $corner -path_delay $side -format slack_only -digits 3
  }
}
sta::redirect_file_end

# SAMPLE WINDOWS
sta::redirect_file_begin $::env(REPORTS_DIR)/6_windows.rpt
foreach corner $::env(CORNERS) {
  foreach switch {h_smp a_smp b_smp} {
    foreach register {sel late} {
      sta::report_line "corner $corner ${switch}_$register"
      report_checks -corner $corner -from [get_cells "${switch}_${register}*"] -to [get_ports $switch] \
        -format summary -digits 3
    }
  }
}
sta::redirect_file_end
