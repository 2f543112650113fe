# Quick setup check of the synthesised vmc_ctrl

read_liberty $env(QUICK_LIB)
read_verilog $env(QUICK_OUT)/vmc_ctrl.v
link_design vmc_ctrl
read_sdc $env(QUICK_SDC)

report_checks -path_delay max -group_path_count 2 -format full -fields {net} -digits 2

# List the worst endpoints, each register named by the net on its output
proc output_net {instance} {
    set pins [get_pins -of_objects $instance -filter "direction == output"]
    return [get_full_name [get_nets -of_objects $pins]]
}
foreach path [find_timing_paths -path_delay max -group_path_count 400 -endpoint_path_count 1 -sort_by_slack] {
    # Skip paths from or to a port, which have no instance
    if {[catch {
        set from [[get_property $path startpoint] instance]
        set to [[get_property $path endpoint] instance]
        puts "endpoint [format %.2f [get_property $path slack]] [output_net $from] -> [output_net $to]"
    }]} {
        continue
    }
}

report_worst_slack -max -digits 2
report_tns -digits 2
