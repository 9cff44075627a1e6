# Sign-off timing, power and counts of the routed sulpipe_digital, one corner a session:
#   openroad -no_init -exit flow/sta.tcl   with SULPIPE_CORNER = slow | fast | typ,
#   SULPIPE_RESULTS = the flow's results folder, SULPIPE_ROOT = the repository root.
# Reads the flow's 6_final.odb, extracts its capacitance and resistance afresh with the kit's OpenRCX
# rules (max at slow, min at fast, nominal at typ), reads the committed SDC with the clock tree
# built, and prints "name = number" lines on stdout, prefixed "FIGURE ". Any error ends the
# session with a non-zero status (openroad -exit stops at the first Tcl error).

set corner  $::env(SULPIPE_CORNER)
set results $::env(SULPIPE_RESULTS)
set root    $::env(SULPIPE_ROOT)
set libdir  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rcxdir  $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# Liberty and extraction rules of each corner; slow and fast as in flow/config.mk.
set lib [dict get {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_100C_1v95.lib
    typ  sky130_fd_sc_hd__tt_025C_1v80.lib
} $corner]
set rcx [dict get {slow max fast min typ nom} $corner]

proc figure {name value} { puts "FIGURE $name = $value" }

read_liberty $libdir/$lib
read_db $results/6_final.odb

# Parasitics of the routed design, written and read back as SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcxdir/rules.openrcx.sky130A.$rcx.calibre
set spef $results/sta_$corner.spef
write_spef $spef
read_spef $spef

# The committed SDC, with the tree built: clocks propagated, port budgets from the mean arrival.
set ::clock_tree_built 1
read_sdc $root/flow/sulpipe_digital.sdc
# Read the SPEF again after the SDC's loads ('signoff help timing').
read_spef $spef

# Every endpoint constrained, every clock defined: check_setup must be silent.
puts "check_setup:"
if {![check_setup -verbose]} { error "sta.tcl: check_setup found unconstrained or unclocked items at $corner" }

if {$corner eq "typ"} {
    # ---- counts, area and antennas (the design, not a corner) ----
    set block [ord::get_db_block]
    set cells 0
    foreach inst [$block getInsts] {
        # Physical-only cells (well taps, fillers, decaps) are not counted.
        if {[regexp {__(tapvpwrvgnd|fill|decap)_} [[$inst getMaster] getName]]} continue
        incr cells
    }
    set die [$block getDieArea]
    set dbu [$block getDbUnitsPerMicron]
    set area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
    puts "antennas:"
    set antennas [check_antennas -verbose]
    # ---- sleep current: EN low, PHI1 and PHI2 running at 10 MHz ----
    # Case: EN low (the sleep state).
    set_case_analysis 0 [get_ports en]
    # OpenSTA carries no constant through a flop's asynchronous clear or through a latch, and a case
    # analysis that stops a clock ends report_power with a segmentation fault (OpenROAD 26Q2). So the
    # states that EN low forces are given as activities instead: the synchroniser's flops cleared,
    # the gate latches holding 0 (rtl/sulpipe_digital.sv, Sleep), and the gated clocks still.
    set held [get_pins -of_objects [get_nets {en_s1 en_s2 en_g1 en_g2}] -filter "direction == output"]
    set_power_activity -pins $held -activity 0 -duty 0
    set gates [get_pins -of_objects [get_nets {gclk1 gclk2}] -filter "direction == output"]
    if {[llength $held] != 4 || [llength $gates] != 2} { error "sta.tcl: the synchroniser, gate latches or gates were not found" }
    # Case: the phases stop at the clock gates' outputs, whose enable is 0 while EN is low.
    set_sense -type clock -stop_propagation -clocks [all_clocks] $gates
    set_power_activity -pins $gates -activity 0 -duty 0
    # EN and the raw bits are still: the raw bits are held while EN is low (every SR latch forced,
    # design description, section Timing).
    set_power_activity -input_ports [get_ports {raw[*] en}] -activity 0 -duty 0
    # PHI1 and PHI2 toggle twice a period (the SDC's clocks). The figure is the total of internal,
    # switching and leakage power at tt_025C_1v80 over 1.8 V: the clocking of the synchroniser's
    # flops, the gate latches and the gates' clock pins, and the leakage of every cell.
    report_power
    report_power -instances [get_cells *] -digits 3
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure cells $cells
    figure area_um2 [format %.1f $area]
    figure antenna_violations $antennas
    figure sleep_current_ua [format %.4f [expr {$total / 1.8 * 1e6}]]
} else {
    # ---- worst slack over every path group: setup, recovery, gating, path delays; and hold ----
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_tns
    # For the log: slew, capacitance and fanout limits, and the clocks' pulse widths.
    report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
    # Setup side: the least slack over every endpoint of every group (setup, recovery, clock
    # gating, path delays, outputs). A latch whose data arrives while it is transparent borrows
    # time and OpenSTA gives its D check a slack of exactly 0; the borrowed time is carried on to
    # the path out of the latch, whose own check is counted. So a latch check at exactly 0 is left
    # out; one that borrows more than it may has a negative slack and is counted.
    set setup 1e30
    set borrowing 0
    foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
        set slack [$end slack]
        if {[$end is_latch_check] && $slack == 0.0} { incr borrowing; continue }
        set setup [expr {min($setup, $slack)}]
    }
    if {$setup == 1e30} { error "sta.tcl: no constrained setup endpoint at $corner" }
    puts "latch checks that borrow (slack 0, left out): $borrowing"
    figure setup_slack_${corner}_ns [format %.3f [sta::time_sta_ui $setup]]
    figure hold_slack_${corner}_ns  [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]
}
