# Worst setup and hold endpoints of the routed sar10_ctrl at one Liberty corner (tools/logic_flow.py)

read_liberty $::env(SAR10_LIBERTY)
read_db $::env(SAR10_ODB)
read_spef $::env(SAR10_SPEF)
read_sdc $::env(SAR10_SDC)
set_propagated_clock [all_clocks]

# OpenSTA gives a latch that borrows a slack of zero, so its full report follows, with the time it
# borrows and the most it may borrow. Reports wait until the loop is done, because a report in the
# loop frees the path ends and crashes openroad.
set latch_pins {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  puts "endpoint setup [get_full_name [$path_end pin]] [$path_end slack]"
  if {[$path_end is_latch_check]} {
    lappend latch_pins [$path_end pin]
  }
}
foreach pin $latch_pins {
  puts "latch_report [get_full_name $pin]"
  report_checks -path_delay max -to $pin -format full -digits 4
  puts "latch_report_end"
}

foreach path_end [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1] {
  puts "endpoint hold [get_full_name [$path_end pin]] [$path_end slack]"
}

check_antennas
puts "sta_done"
