# Routed biequad_logic at one corner, with its own extraction; run by flow/flow_bench.py
foreach name {FLOW_ODB CORNER CORNER_LIB CORNER_RULES CORNER_SPEF CORNER_REPORT CORNER_PATHS BIEQUAD_SDC} {
    if {![info exists ::env($name)]} { error "corner_sta.tcl: $name is not set" }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)

# Parasitics at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# The SDC measures the clock arrival for its port budgets, so it comes after the parasitics. Its loads
# are timed right only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(BIEQUAD_SDC)
read_spef $::env(CORNER_SPEF)

set report [open $::env(CORNER_REPORT) w]
proc emit {args} { puts $::report [join $args " "] }

proc clock_name {clock} {
    if {$clock eq "NULL" || $clock eq ""} { return "-" }
    return [get_name $clock]
}

# One line a path end: slack, start, end, clocks and whether an exception bounds it
proc emit_path {kind path_end} {
    emit $kind [format %.4f [get_property $path_end slack]] \
        [get_full_name [get_property $path_end startpoint]] [get_full_name [get_property $path_end endpoint]] \
        [clock_name [get_property $path_end startpoint_clock]] \
        [clock_name [get_property $path_end endpoint_clock]] \
        [expr {[$path_end is_path_delay] ? "bound" : "check"}]
}

emit corner $::env(CORNER)

# Design
set block [ord::get_db_block]
set cells 0
set physical 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP ENDCAP_PRE ENDCAP_POST} ||
        [string match *__decap_* [$master getName]] || [string match *__fill_* [$master getName]]} {
        incr physical
    } else {
        incr cells
    }
}
emit cells $cells
emit physical_cells $physical
sta::with_output_to_variable area_text { report_design_area }
if {![regexp {^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$} [string trim $area_text] -> area utilization]} {
    error "corner_sta.tcl: report_design_area gave '$area_text'"
}
emit area_um2 $area
emit utilization_pct $utilization

foreach clock [all_clocks] {
    emit clock [get_name $clock] [format %.3f [get_property $clock period]]
}

# Worst setup and hold over every path group, and for each capturing clock
foreach {kind side} {setup max hold min} {
    set ends [find_timing_paths -path_delay $side -group_path_count 1 -endpoint_path_count 1 -sort_by_slack]
    if {![llength $ends]} { error "corner_sta.tcl: no $kind path" }
    emit_path $kind [lindex $ends 0]
    foreach clock {REF FB} {
        set ends [find_timing_paths -to [get_clocks $clock] -path_delay $side -group_path_count 1 \
                      -endpoint_path_count 1 -sort_by_slack]
        if {![llength $ends]} { error "corner_sta.tcl: no $kind path to $clock" }
        emit_path "${kind}_to $clock" [lindex $ends 0]
    }
}

# Every path between the clocks must end under an exception.
foreach {launch capture} {REF FB FB REF} {
    foreach side {max min} {
        set bound 0
        foreach path_end [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
                              -path_delay $side -group_path_count 100000 -endpoint_path_count 1] {
            if {[$path_end is_path_delay]} {
                incr bound
            } else {
                emit_path crossing $path_end
            }
        }
        emit crossings_bound $launch $capture $side $bound
    }
}

# A driver with loads and no parasitics would be timed as an ideal wire. Drivers of nothing
# (unused ports and adder outputs) are counted apart.
proc has_loads {name} {
    set pin [get_pins -quiet $name]
    if {[llength $pin]} {
        set net [get_nets -quiet -of_objects $pin]
    } elseif {[llength [get_ports -quiet $name]]} {
        set net [get_nets -quiet $name]
    } else {
        error "corner_sta.tcl: no pin or port $name"
    }
    if {![llength $net] || $net eq "NULL"} { return 0 }
    return [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1}]
}

sta::with_output_to_variable annotation_text { report_parasitic_annotation -report_unannotated }
set dangling 0
set kind ""
foreach line [split $annotation_text "\n"] {
    if {[string trim $line] eq ""} continue
    if {[regexp {^Found [0-9]+ unannotated drivers\.$} $line]} {
        set kind unannotated
    } elseif {[regexp {^Found [0-9]+ partially unannotated drivers\.$} $line]} {
        set kind partial
    } elseif {$kind ne "" && [regexp {^ (\S+)$} $line -> name]} {
        if {[has_loads $name]} { emit ${kind}_driver $name } else { incr dangling }
    } else {
        error "corner_sta.tcl: report_parasitic_annotation gave '$line'"
    }
}
emit drivers_without_loads $dangling

# check_setup must find nothing.
sta::with_output_to_variable setup_text {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay \
        -no_output_delay -loops -generated_clocks
}
foreach line [split $setup_text "\n"] {
    if {[string trim $line] ne ""} { emit unconstrained [string trim $line] }
}

# Slew and capacitance limits of the kit's Liberty
emit max_slew_violations [sta::max_slew_violation_count]
emit max_capacitance_violations [sta::max_capacitance_violation_count]

# Routing: antenna violations and nets without wires
emit antenna_nets [check_antennas]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        emit unrouted_net [$net getName]
    }
}
emit unrouted_nets $unrouted

emit end
close $report

# The worst paths in full, for reading
set paths [open $::env(CORNER_PATHS) w]
close $paths
foreach side {max min} {
    report_checks -path_delay $side -group_path_count 1 -format full_clock_expanded -digits 3 \
        -fields {fanout slew cap} >> $::env(CORNER_PATHS)
}
