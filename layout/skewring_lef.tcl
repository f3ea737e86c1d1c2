gds read build/gds/skewring.gds
load skewring

# the port command works only with a box
select top cell

# direction and use of each pin
set pins {
    VDD inout power
    VSS inout ground
    DIV output signal
    EN_N input signal
    EN_P input signal
    EN_B input signal
    SEL_N input signal
    SEL_P input signal
    SEL_B input signal
    HOLD input signal
}
foreach {name class use} $pins {
    if {[port $name exists] != 1} {
        puts "pin $name is not a port of skewring"
        exit 1
    }
    port $name class $class
    port $name use $use
}

lef write build/lef/skewring.lef -hide
quit -noprompt
