# LOAD
set_cmd_units -time ns
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_spef $::env(SLACK_SPEF)

set ::clock_tree_built 1
source $::env(SLACK_SDC)

# The SDC sets port loads, which are timed wrongly until the parasitics are read again.
read_spef $::env(SLACK_SPEF)

# Set here as well, so the figure carries the 5% derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST SLACK
set report [open $::env(SLACK_REPORT) w]
puts $report "liberty = [file tail $::env(SLACK_LIBERTY)]"
foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -group_path_count 100000 -endpoint_path_count 1]
    if {![llength $paths]} {
        error "no $check paths in [file tail $::env(SLACK_ODB)]"
    }
    set worst [tcl::mathfunc::min {*}[lmap path $paths { get_property $path slack }]]
    puts $report "${check}_paths = [llength $paths]"
    puts $report "${check}_slack = $worst ns"
}
close $report

report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout} \
    > [file rootname $::env(SLACK_REPORT)]_paths.rpt
