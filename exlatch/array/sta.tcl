# exlatch array static timing and power
#
# The caller sets task, design, netlist, spef, kit_lib, project_lib, period, high,
# input_slew and q_load, and the variables of its task, then sources this file.

# Each report follows its own marker line and the run ends with "@@ end", so that a
# run cut short by an error is never taken as complete.
proc section {name} {
    puts "@@ section $name"
}

proc endpoint {name} {
    if {[string first / $name] >= 0} {
        return [get_pins $name]
    }
    return [get_ports $name]
}

set every {-group_path_count 100000 -endpoint_path_count 100000}
set paths {-format full_clock_expanded -fields {slew cap input_pin} -digits 4}

# read the libraries, netlist and parasitics
read_liberty $kit_lib
read_liberty $project_lib
read_verilog $netlist
link_design $design
read_spef $spef

section linked
foreach cell [get_cells *] {
    if {[get_property $cell liberty_cell] in {"" NULL}} {
        puts "unlinked [get_full_name $cell]"
    }
}
puts "instances [llength [get_cells *]]"

section annotation
report_parasitic_annotation -report_unannotated

# set the boundary
set_input_transition $input_slew [all_inputs]
set_load $q_load [get_ports Q*]

if {$task == "power"} {
    # a virtual clock only sets the cycle that the activities count in
    create_clock -name cycle -period $period
    source $activities

    section activities
    foreach pin [get_pins */*] {
        if {[get_property $pin direction] == "internal"} {
            continue
        }
        set net [get_nets -quiet -of_objects $pin]
        if {$net == ""} {
            puts "[get_full_name $pin] - open"
        } else {
            puts "[get_full_name $pin] [get_full_name $net] [get_property $pin activity]"
        }
    }
    section power
    report_power -digits 6
    section input_nets
    foreach port [all_inputs] {
        report_net -digits 6 [get_full_name $port]
    }
    puts "@@ end"
    return
}

create_clock -name CLK -period $period -waveform [list 0 $high] [get_ports CLK]
set_propagated_clock [all_clocks]

if {$task == "edge"} {
    section edge
    report_checks -${from_edge}_from [endpoint $from_pin] -${to_edge}_to [endpoint $to_pin] -unconstrained \
        {*}$every {*}$paths
    puts "@@ end"
    return
}

if {$task == "sweep"} {
    # the worst transfer from a capture flip-flop into a bit at each high phase
    foreach width $highs {
        create_clock -name CLK -period $period -waveform [list 0 $width] [get_ports CLK]
        set_propagated_clock [all_clocks]
        section "capture $width"
        report_checks -from [get_cells *_capture*] -to [get_pins word*_bit*/D] {*}$paths
    }
    puts "@@ end"
    return
}

# Time the read address to the read data, with no clock, through the edge of a read
# driver's enable that drives the bit line. Each bit and edge of RA is reported on its
# own, because a report keeps only the worst of the startpoints that share an unclocked
# arrival.
foreach port [get_ports RA*] {
    foreach edge {rise fall} {
        section "read_access [get_full_name $port] $edge"
        report_checks -${edge}_from $port -${read_edge}_through [get_pins $read_enable] -to [get_ports Q*] \
            -unconstrained {*}$every {*}$paths
    }
}

# write inputs at the rising edge, read data against it
set_input_delay 0 -clock CLK [get_ports {WE WA* D*}]
set_output_delay 0 -clock CLK [get_ports Q*]

section clk_to_q
report_checks -to [get_ports Q*] {*}$every {*}$paths

foreach {name ports} {we WE wa WA* d D*} {
    section setup_$name
    report_checks -from [get_ports $ports] {*}$every {*}$paths
}

# OpenSTA already times the transfer from a flip-flop into a bit within one cycle, against
# the fall of W after the same rising edge of CLK, so no multicycle path is set
section capture
report_checks -from [get_cells *_capture*] -to [get_pins word*_bit*/D] -group_path_count 100000 \
    -endpoint_path_count 2 {*}$paths

# repeat the setup checks with the inputs arriving later
set_input_delay $shift -clock CLK [get_ports {WE WA* D*}]
foreach {name ports} {we WE wa WA* d D*} {
    section setup_${name}_shifted
    report_checks -from [get_ports $ports] {*}$every {*}$paths
}
puts "@@ end"
