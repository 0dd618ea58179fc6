# one library corner per session, as sign-off times it
foreach lib $::env(STA_LIB) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
source $::env(STA_SDC)

# the SDC's set_load is timed wrongly until the SPEF is read again
read_spef $::env(STA_SPEF)

puts "== units"
report_units
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
puts "== end"
