set report [open $::env(REPORTS_DIR)/6_path_slack.rpt w]
set groups [list \
  registers [all_registers -clock_pins] [all_registers -data_pins] \
  decisions [get_ports {below low above}] [all_registers -data_pins] \
  outputs [all_registers -clock_pins] [all_outputs]]
foreach corner $::env(CORNERS) {
  foreach {name from to} $groups {
    set worst ""
    foreach path [find_timing_paths -from $from -to $to -path_delay max -corner $corner] {
      if { $worst == "" || [get_property $path slack] < [get_property $worst slack] } {
        set worst $path
      }
    }
    puts $report [format "%s %s %.4f %s" $corner $name [get_property $worst slack] \
      [get_full_name [get_property $worst endpoint]]]
  }
}
close $report
