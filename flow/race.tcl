# PD against HL and HR at the result flops, one corner a session. Each line
# gives a D or EOC flop's data pin, PD's latest arrival there and the earliest
# of HL and HR, with all three launched together at the clock's edge.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

create_clock -name CLK -period 100 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock CLK [get_ports {PD HL HR}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {PD HL HR}]

proc arrival {from to kind} {
    set paths [find_timing_paths -from [get_ports $from] -to $to -path_delay $kind]
    if {[llength $paths] == 0} {
        return none
    }
    return [format %.4f [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]]
}

foreach pin [all_registers -data_pins] {
    set name [get_full_name $pin]
    if {![regexp {^(D\[\d+\]|EOC)\$.*/D$} $name]} {
        continue
    }
    puts "race $name [arrival PD $pin max] [arrival HL $pin min] [arrival HR $pin min]"
}
