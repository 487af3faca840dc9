# ---------------------------------------------------------------------------------------------
# timing.tcl: the routed pll_logic at one corner
# ---------------------------------------------------------------------------------------------
set corner $::env(CHECK_CORNER)
set results $::env(RESULTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
if {![file exists $results/6_final.spef]} { error "no $results/6_final.spef" }
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== corner $corner"
puts "== check_setup"
check_setup -verbose
# A driver with no load, such as an adder's unused sum or an unused bus bit, has no wire to
# extract: only loaded drivers are listed.
puts "== unannotated"
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set loaded 0
set block [ord::get_db_block]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq ""} continue
  if {[regexp {^Found (\d+) (partially )?unannotated drivers\.$} $name]} {
    if {[string match "*partially*" $name]} { puts $name }
    continue
  }
  set term [$block findITerm $name]
  if {$term eq "NULL"} { set term [$block findBTerm $name] }
  if {$term eq "NULL"} { puts "unread: $line"; continue }
  set net [$term getNet]
  if {$net eq "NULL"} continue
  set ends [expr {[$net getITermCount] + [$net getBTermCount]}]
  if {$ends > 1} { puts "loaded: $name"; incr loaded }
}
puts "Found $loaded unannotated drivers with loads."
puts "== paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== groups"
report_checks -path_delay max -group_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1 -format end -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
