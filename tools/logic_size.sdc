# ------------------------------------------------------------------------------
# logic_size.sdc  byte controller clocks for the mapped size run
# ------------------------------------------------------------------------------

# Times in ps and loads in fF, as in the ASAP7 Liberty.
set word_period 1000
set ser_period  500
set port_share  0.2

# clocks from one source, rising edges aligned
set clocks {}
set word_port [get_ports -quiet {clk_word clk}]
set ser_port  [get_ports -quiet clk_ser]
if {[llength $word_port] > 0} {
    create_clock -name clk_word -period $word_period $word_port
    lappend clocks clk_word
}
if {[llength $ser_port] > 0} {
    create_clock -name clk_ser -period $ser_period $ser_port
    lappend clocks clk_ser
}

# resets
set reset_ports [get_ports -quiet {rst_n rst_word_n rst_ser_n}]
if {[llength $reset_ports] > 0} {
    set_false_path -from $reset_ports
}

# A port belongs to clk_ser when its name starts with tx_ or when the block has
# no word clock. Static code outputs are budgeted as if they were clk_word
# data, which is stricter than they need.
proc port_clock {name} {
    global clocks
    if {[lsearch $clocks clk_ser] >= 0 && ([string match tx_* $name] || [lsearch $clocks clk_word] < 0)} {
        return clk_ser
    }
    return clk_word
}

proc port_delay {clock} {
    global word_period ser_period port_share
    if {$clock eq "clk_ser"} {
        return [expr {$port_share * $ser_period}]
    }
    return [expr {$port_share * $word_period}]
}

# ports
proc constrain_ports {} {
    foreach port [all_inputs -no_clocks] {
        set name [get_full_name $port]
        if {[lsearch -exact {rst_n rst_word_n rst_ser_n} $name] >= 0} {
            continue
        }
        set clock [port_clock $name]
        set_input_delay [port_delay $clock] -clock $clock $port
        set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $port
    }
    foreach port [all_outputs] {
        set clock [port_clock [get_full_name $port]]
        set_output_delay [port_delay $clock] -clock $clock $port
    }
    set_load 3.898 [all_outputs]
}

if {[llength $clocks] > 0} {
    constrain_ports
}
