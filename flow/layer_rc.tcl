# The platform's wire capacitances read 37 % (signal nets) and 49 % (clock nets) above what
# RCX extracts from this design after detailed routing (a trial run with this floorplan,
# rcx_patterns.rules). With them the flow saw the routed clock 0.1 ns late at fast and left d
# 18 ps short of its hold bound, so every estimate takes the platform's values scaled to the
# extraction.
set signal_scale [expr { 1 / 1.37 }]
set clock_scale [expr { 1 / 1.49 }]

set platform_rc [open $::env(PLATFORM_DIR)/setRC.tcl]
set lines [split [read $platform_rc] "\n"]
close $platform_rc

set scaled 0
foreach line $lines {
  if { ![regexp {^set_(layer|wire)_rc } $line] } {
    continue
  }
  if { [regexp {^(.*-capacitance )(\S+)(.*)$} $line -> head cap tail] } {
    set scale [expr { [string match "*-clock *" $line] ? $clock_scale : $signal_scale }]
    set line "$head[expr { $cap * $scale }]$tail"
    incr scaled
  }
  eval $line
}
if { $scaled != 7 } {
  error "expected seven capacitances in the platform's setRC.tcl, found $scaled"
}
