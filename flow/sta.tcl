# slack and clocking of the logic at the slow and fast library corners
# env: FLOW_ODB, FLOW_SDC, FLOW_SPEF (optional), SLOW_LIB_FILES, FAST_LIB_FILES, PLATFORM_DIR

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# wires from the extraction where there is one, else from placement
if { [info exists ::env(FLOW_SPEF)] && $::env(FLOW_SPEF) ne "" } {
  read_spef $::env(FLOW_SPEF)
  set_propagated_clock [all_clocks]
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
}

report_units

# registers that no clock reaches, and endpoints that nothing constrains
check_setup -verbose -no_clock -unconstrained_endpoints
puts "clocks checked"

foreach corner {slow fast} {
  foreach check {max min} {
    puts "slack $corner $check"
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 3
  }
}
report_checks -path_delay max -scenes slow -format end -group_path_count 5 -digits 1
report_checks -path_delay min -scenes fast -format end -group_path_count 5 -digits 1

# power with the clocks running and the data inputs held, which leaves the clock tree and the
# flops' clock pins: OpenSTA's default activity on register outputs swamps the idle logic
set_power_activity -input -activity 0.0
puts "power fast"
report_power -corner fast
