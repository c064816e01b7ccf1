# ============================================================================
# sta.tcl                    far_sar's routed timing at one corner
# ============================================================================

# ---- inputs: FAR_CORNER (slow or fast), FAR_LIB, FAR_RESULTS, FAR_SDC --------
# set by flow/run.sh, which runs openroad -exit -no_init flow/sta.tcl
foreach v {FAR_CORNER FAR_LIB FAR_RESULTS FAR_SDC} {
  if {![info exists ::env($v)]} { puts stderr "sta.tcl: $v not set"; exit 1 }
}
set res $::env(FAR_RESULTS)
foreach f [list $::env(FAR_LIB) $res/6_final.odb $res/6_final.spef $::env(FAR_SDC)] {
  if {![file readable $f]} { puts stderr "sta.tcl: cannot read $f"; exit 1 }
}


# ---- the routed block --------------------------------------------------------
read_liberty $::env(FAR_LIB)
read_db $res/6_final.odb
read_sdc $::env(FAR_SDC)
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
# into the log: drivers the SPEF leaves out (on the first run only unloaded outputs: unused
# SUM pins, the tree's dummy loads, a tie cell's unused LO)
report_parasitic_annotation -report_unannotated

# unconstrained endpoints and other gaps, into the log (EN has no input delay on purpose:
# it is asynchronous and bounded by set_max_delay in the SDC)
check_setup -verbose


# ---- slack and wiring checks -------------------------------------------------
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# signal nets with two or more pins and no routed wire
set unrouted 0
set checked 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} { continue }
  set type [$net getSigType]
  if {$type ne "SIGNAL" && $type ne "CLOCK"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} { continue }
  incr checked
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net: [$net getName]"
    incr unrouted
  }
}

if {$checked == 0} { puts stderr "sta.tcl: no signal net found in the block"; exit 1 }
puts "signal nets checked for wires: $checked"

set antenna [check_antennas]

puts "corner = $::env(FAR_CORNER)"
puts [format "setup_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "hold_ns = %.4f" [sta::time_sta_ui $hold]]
puts "unrouted = $unrouted"
puts "antenna = $antenna"
