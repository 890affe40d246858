# ----------------------------------------------------------------------
# report.tcl  area and timing of the routed block at one corner
# ----------------------------------------------------------------------

set results  $::env(BLOCK_RESULTS)
set corner   $::env(BLOCK_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# The parasitics are the flow's one extraction, used at both corners.
read_liberty $platform/lib/sg13g2_stdcell_$corner.lib
read_liberty $::env(PROJECT_DIR)/lib/oxa_$corner.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# area
set block [ord::get_db_block]
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set core  [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]
set cells 0
set cell_area 0.0
set oxa 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[string match "sg13g2_fill_*" [$master getName]]} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
    if {[string match "oxa_*" [$master getName]]} {
        incr oxa
    }
}
puts [format "cells            %d (oxa cells %d, fill cells left out)" $cells $oxa]
puts [format "core_area_um2    %.1f (%.2f by %.2f um)" $core_area \
    [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts [format "cell_area_um2    %.1f" $cell_area]
puts [format "utilisation_pct  %.1f" [expr {100.0 * $cell_area / $core_area}]]

# timing
puts "corner           $corner"
set period [get_property [get_clocks clk] period]
puts [format "clock_period_ns  %.3f" $period]
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3

# carry chains
# Each ripple's path from its bit-0 operand register through every carry to its carry-out
# register. A chain that is not found stops the report, so that no figure goes missing unseen.
proc carry_chain {master first carries last} {
    set throughs {}
    foreach pin $carries {
        lappend throughs -through [get_pins $pin]
    }
    set ends [find_timing_paths -path_delay max -from [get_pins $first] {*}$throughs -to [get_pins $last]]
    if {[llength $ends] != 1} {
        error "report: [llength $ends] carry-chain paths of $master from $first to $last, expected one"
    }
    set end [lindex $ends 0]
    puts [format "carry_chain      %s %s to %s arrival_ns %.3f slack_ns %.3f" $master \
        [lindex [split $first /] 0] [lindex [split $last /] 0] \
        [sta::time_sta_ui [$end data_arrival_time]] [sta::time_sta_ui [$end slack]]]
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 \
        -from [get_pins $first] {*}$throughs -to [get_pins $last]
}

carry_chain oxa_fa18a_1 u_a_reg0/CLK {u_bit0/CO_N u_bit1/CO_N u_bit2/CO_N} u_co_reg/D
carry_chain oxa_fa13a_1 u_fa13a_a_reg0/CLK {u_fa13a_bit0/CO_N u_fa13a_bit1/CO_N u_fa13a_bit2/CO_N} \
    u_fa13a_co_reg/D
carry_chain oxa_fa28_1 u_fa28_a_reg0/CLK {u_fa28_bit0/CO u_fa28_bit1/CO u_fa28_bit2/CO} u_fa28_co_reg/D
carry_chain oxa_fa9b_1 u_fa9b_a_reg0/CLK {u_fa9b_bit0/CO_N u_fa9b_bit1/CO_N u_fa9b_bit2/CO_N} u_fa9b_co_reg/D

# parity tree
# The worst path from any of the tree's input registers to its parity register, which must pass
# through one XOR2 of each level. A missing path or one that skips a level stops the report.
proc parity_tree {master prefix levels} {
    set first [get_pins u_${prefix}d_reg*/CLK]
    set last  [get_pins u_${prefix}parity_reg/D]
    set ends  [find_timing_paths -path_delay max -from $first -to $last]
    if {[llength $ends] != 1} {
        error "report: [llength $ends] parity-tree paths of $master to u_${prefix}parity_reg, expected one"
    }
    set end   [lindex $ends 0]
    set cells {}
    set start ""
    foreach pin [[$end path] pins] {
        set cell [get_cells -quiet -of_objects $pin]
        if {$cell eq ""} {
            continue
        }
        if {[get_property $cell ref_name] eq $master} {
            lappend cells [get_full_name $cell]
        }
        if {[string match "u_${prefix}d_reg*" [get_full_name $cell]]} {
            set start [get_full_name $cell]
        }
    }
    set cells [lsort -unique $cells]
    set wanted {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend wanted [lsearch -inline -glob $cells "u_${prefix}level${level}_*"]
    }
    if {[llength $cells] != $levels || [lsearch $wanted ""] >= 0} {
        error "report: parity-tree path of $master through [llength $cells] $master cells ($cells),            one of each of $levels levels expected"
    }
    puts [format "parity_tree      %s %s to u_%sparity_reg through %s arrival_ns %.3f slack_ns %.3f" $master \
        $start $prefix [join $cells " "] [sta::time_sta_ui [$end data_arrival_time]] [sta::time_sta_ui [$end slack]]]
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 -from $first -to $last
}

parity_tree oxa_xor2_1 xor2_ 3
report_checks -path_delay max -format full_clock_expanded -digits 3
