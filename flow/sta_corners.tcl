# Sign-off timing of the routed tx_logic at one corner an OpenSTA run (STA_CORNER = slow or fast): that corner's
# Liberty, the flow's extracted SPEF, the project's SDC, propagated clocks and a 5% early/late derate.
# Writes FLOW_WORK/sta_CORNER.txt as `name = number` lines; any missing input is an error.
set derate_pct 5.0
set word_ports 20

foreach var {FLOW_WORK STA_CORNER} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "$var is not set" }
}
set work $::env(FLOW_WORK)
set corner $::env(STA_CORNER)
if {$corner ni {slow fast}} { error "STA_CORNER is $corner, not slow or fast" }
set results $work/results/asap7/tx_logic/base
set sdc [file join [file dirname [file normalize [info script]]] tx_logic.sdc]

# Liberty lists as the flow used them, recorded by flow/run.sh
set libs {}
set list_file $work/corner_libs.txt
set fh [open $list_file]
foreach line [split [read $fh] "\n"] {
  if {[regexp {^([A-Z]+)_LIB_FILES: (.+)$} $line -> name files] && $name eq [string toupper $corner]} {
    set libs $files
  }
}
close $fh
if {[llength $libs] == 0} { error "no [string toupper $corner]_LIB_FILES in $list_file" }

foreach path [list $results/6_final.odb $results/6_final.spef $sdc {*}$libs] {
  if {![file readable $path]} { error "missing $path" }
}
read_db $results/6_final.odb
foreach lib $libs { read_liberty $lib }
read_sdc $sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]                    ;# the built tree, not the ideal clock

set early [expr {1.0 - $derate_pct / 100.0}]
set late  [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early -cell_delay $early
set_timing_derate -late  -cell_delay $late
set_timing_derate -early -net_delay  $early
set_timing_derate -late  -net_delay  $late

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -to [get_ports {word[*]}] -path_delay min_max -format full_clock_expanded

proc to_ns {value} { expr {$value * [sta::unit_scale time] * 1e9} }

# clock edge at the clk_word port to each word pin: latest (max paths) and earliest (min paths), in ps
proc word_arrivals {out kind delay} {
  set count 0
  foreach path [find_timing_paths -to [get_ports {word[*]}] -path_delay $delay \
                  -group_path_count 1000 -endpoint_path_count 1] {
    set port [get_full_name [get_property $path endpoint]]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    if {![regexp {^word\[(\d+)\]$} $port -> bit]} { error "word path ends at $port" }
    puts $out "word_${kind}_ps\[$bit\] = [format %.2f [expr {[to_ns $arrival] * 1e3}]]"
    incr count
  }
  return $count
}

set out [open $work/sta_$corner.txt w]
puts $out "derate_pct = $derate_pct"
puts $out "clock_period_ns = [format %.4f [to_ns [get_property [get_clocks clk_word] period]]]"
puts $out "setup_slack_ns = [format %.4f [to_ns [worst_slack -max]]]"
puts $out "hold_slack_ns = [format %.4f [to_ns [worst_slack -min]]]"
set late_count [word_arrivals $out late max]
set early_count [word_arrivals $out early min]
close $out
if {$late_count != $word_ports || $early_count != $word_ports} {
  file delete $work/sta_$corner.txt
  error "timed $late_count late and $early_count early word paths, not $word_ports each"
}
puts "sta_corners: $corner corner, derate ${derate_pct}% early and late on cells and nets, wrote $work/sta_$corner.txt"
