set results $::env(FLOW_RESULTS)
read_liberty $::env(REPORT_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

if { $::env(REPORT) == "timing" } {
  read_sdc $results/6_final.sdc
  puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
  puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
  report_checks -path_delay max -group_path_count 3
  report_checks -path_delay min -group_path_count 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  set antenna [check_antennas]
  puts "antenna_violations = $antenna"
} else {
  # clk at 32.768 kHz, ref_clk idle and every other input static; each bit of the divider
  # toggles half as often as the one below it; densities are per nanosecond, the library time unit
  create_clock -name clk -period 30517.578 [get_ports clk]
  set_power_activity -input -density 0
  set_power_activity -input_ports [get_ports ref_clk] -density 0
  foreach cell [get_cells -hierarchical *] {
    set name [get_full_name $cell]
    if { [regexp {^search_logic\.} $name] } {
      foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        set_power_activity -pins $pin -density 0
      }
    } elseif { [regexp {^div\.count\[([0-9]+)\]} $name -> bit] } {
      foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        set_power_activity -pins $pin -density [expr 32768.0e-9 / pow(2, $bit)]
      }
    }
  }
  report_power
  set divider_cells [get_cells -hierarchical div.*]
  report_power -instances $divider_cells
}
