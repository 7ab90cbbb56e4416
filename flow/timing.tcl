# One Liberty corner of the routed sequencer, read alone so that no divided
# clock mixes the latencies of two corners. flow/run.sh sets RESULTS,
# LIBERTY, CRESTWAKE_SDC and OUT, and STA_TASK to timing or power.

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CRESTWAKE_SDC)

set out [open $::env(OUT) w]

if {$::env(STA_TASK) eq "timing"} {
    # An endpoint that a change in the RTL leaves unclocked must fail here
    # rather than pass with no slack.
    if {[check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops] != 1} {
        error "check_setup found unclocked or unconstrained endpoints"
    }
    report_checks -path_delay max -group_path_count 10 -format end > $::env(OUT).setup.rpt
    report_checks -path_delay min -group_path_count 10 -format end > $::env(OUT).hold.rpt
    report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $::env(OUT).setup.rpt
    report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(OUT).hold.rpt

    # recovery and removal are in these, beside setup and hold
    puts $out "setup_ns [worst_slack -max]"
    puts $out "hold_ns [worst_slack -min]"
    puts $out "antenna_nets [check_antennas]"
} else {
    # Switching activity, in transitions per ns at the SDC's time unit
    # SLICE carries a 100 kHz tone, two edges every 10 us. The window
    # comparators move at most once a frame, and TM, TIN and RST_N are static
    # in normal operation. The counter bits follow their divided clocks. The
    # synchroniser is static, the registers clocked by the top counter bit
    # load once a frame, and every other register is taken to change at
    # SLICE's rate, which only the slice register reaches.
    set period [get_property [get_clocks clk] period]
    set slice_density [expr {2.0 * 100e3 * 1e-9}]
    set frame_density [expr {1.0 / 64 / $period}]
    set_power_activity -input -density 0
    set_power_activity -input_ports [get_ports slice] -density $slice_density
    set_power_activity -input_ports [get_ports {win_lo win_hi}] -density $frame_density

    set dividers [dict keys [::cw_sdc::dividers]]
    set synchroniser [lmap cell [::cw_sdc::synchroniser] {get_full_name $cell}]
    foreach register [all_registers -cells] {
        set outputs [get_pins -of_objects $register -filter "direction == output"]
        if {[get_full_name [lindex $outputs 0]] in $dividers} continue
        lassign [::cw_sdc::source_of [::cw_sdc::clock_pin_of $register]] source inversions
        if {[get_full_name $register] in $synchroniser} {
            set_power_activity -pins $outputs -density 0
        } elseif {[get_full_name $source] in $dividers} {
            set_power_activity -pins $outputs -density $frame_density
        } else {
            set_power_activity -pins $outputs -density $slice_density
        }
    }

    report_power -digits 12 > $::env(OUT).power.rpt
    report_power -instances [get_cells *] -digits 12 >> $::env(OUT).power.rpt
}

close $out
