# ============================================================================
# corner_sta.tcl  Worst setup and hold slack of one corner
# ============================================================================

proc fail { message } {
  puts stderr "corner_sta: $message"
  exit 1
}

foreach name { CORNER_LIBERTY FINAL_RESULTS SDC_FILE } {
  if { ![info exists ::env($name)] } {
    fail "$name is not set"
  }
}

set odb  $::env(FINAL_RESULTS)/6_final.odb
set spef $::env(FINAL_RESULTS)/6_final.spef
foreach file [list $::env(CORNER_LIBERTY) $odb $spef $::env(SDC_FILE)] {
  if { ![file readable $file] } {
    fail "missing $file"
  }
}

# ----------------------------------------------------------------------------
# Routed design
# ----------------------------------------------------------------------------

read_liberty $::env(CORNER_LIBERTY)
set_cmd_units -time ns
read_db      $odb
read_sdc     $::env(SDC_FILE)
read_spef    $spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

if { [llength [sta::endpoints]] == 0 } {
  fail "no timing endpoints"
}

foreach {label path} { setup max  hold min } {
  set slack [sta::worst_slack_cmd $path]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    fail "no constrained $label path"
  }
  puts [format "%s %.4f" $label [sta::time_sta_ui $slack]]
}
