# ROUTED DESIGN
set corner $::env(SINK_LOGIC_CORNER)
set results $::env(SINK_LOGIC_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(SINK_LOGIC_LIBS) {
    read_liberty $lib
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SINK_LOGIC_SDC)

if {!$::sta_recovery_removal_checks_enabled} {
    error "recovery and removal checks are disabled"
}

# CHECKS BY ROLE
# One line for each kind of check: its role, its side, how many endpoints it
# has and its worst slack in ns.
set worst [dict create]
set count [dict create]
foreach path [find_timing_paths -path_delay min_max -group_path_count 100000 -endpoint_path_count 1] {
    set key [list [string map {" " _} [$path check_role]] [$path min_max]]
    set slack [get_property $path slack]
    dict incr count $key
    if {![dict exists $worst $key] || $slack < [dict get $worst $key]} {
        dict set worst $key $slack
    }
}

puts "corner = $corner"
foreach key [lsort [dict keys $count]] {
    puts "check = $key [dict get $count $key] [format %.4f [dict get $worst $key]]"
}

# WORST PATHS
report_checks -path_delay max -group_path_count 2
report_checks -path_delay min -group_path_count 2

# DERATE READ BACK
# One register-launched path of each side is timed again with the derates
# removed. All of its delay is cell and net delay, so the ratio of the two
# arrivals is the derate that the timer applied. An early derate above 1 or a
# late one below 1 comes out negative.
proc register_path {side {from ""} {to ""}} {
    set args [list -path_delay $side -group_path_count 1 -endpoint_path_count 1]
    if {$from eq ""} {
        lappend args -from [all_registers -clock_pins]
    } else {
        lappend args -from $from -to $to
    }
    set path [lindex [find_timing_paths {*}$args] 0]
    if {$path eq ""} {
        error "no register-launched $side path"
    }
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    return [list [get_property $path startpoint] [get_property $path endpoint] $arrival]
}

set derated [dict create]
foreach side {max min} {
    dict set derated $side [register_path $side]
}

unset_timing_derate

foreach {side name sign} {max late 1.0 min early -1.0} {
    lassign [dict get $derated $side] from to arrival
    set plain [lindex [register_path $side $from $to] 2]
    puts "derate_${name}_path = [get_full_name $from] to [get_full_name $to]"
    puts "derate_${name}_pct = [format %.4f [expr {100.0 * $sign * ($arrival / $plain - 1.0)}]]"
}
