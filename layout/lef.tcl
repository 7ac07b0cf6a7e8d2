# LEF view of the macro

# Ports in the order of the subcircuit: name, direction, use
set ports {
    vdd    inout  power
    vss    inout  ground
    rst    output signal
    vdd_lv inout  power
    rst_lv output signal
}

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

proc write_view {ports} {
    global env

    # Read the layout
    gds read $env(LEF_GDS)
    load por
    select top cell

    # Make ports from the top cell's labels. Without the top cell selected, port first and port next give an empty
    # index and the listing never ends, so a repeated index stops the script.
    port makeall
    set seen {}
    set found {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        if {$index in $seen} {
            fail "port index $index repeats while listing the ports"
        }
        lappend seen $index
        lappend found [port $index name]
    }
    set wanted {}
    foreach {name direction use} $ports {
        lappend wanted $name
    }
    set problems 0
    foreach name $wanted {
        if {[lsearch -exact $found $name] < 0} {
            puts stderr "lef: missing port label: $name"
            incr problems
        }
    }
    foreach name $found {
        if {[lsearch -exact $wanted $name] < 0} {
            puts stderr "lef: unexpected port label: $name"
            incr problems
        }
    }
    if {$problems > 0} {
        fail "$problems port label problems in $env(LEF_GDS)"
    }

    # Set directions, uses and order
    set position 0
    foreach {name direction use} $ports {
        incr position
        port $name index $position
        port $name class $direction
        port $name use $use
        puts "lef: pin $name [port $name class] [port $name use]"
    }

    # Fix the outline to the drawn one. Magic drops the thick-oxide layer where it holds no device, so its
    # own bounding box of the cell comes out narrower than the GDS.
    units internal
    box values {*}$env(LEF_OUTLINE)
    property FIXED_BBOX [box values]
    units microns
    set outline [box values]
    foreach value $outline wanted [string map {um {}} $env(LEF_OUTLINE)] {
        if {abs($value - $wanted) > 0.001} {
            fail "outline $outline differs from $env(LEF_OUTLINE)"
        }
    }
    puts "lef: outline $outline"

    # Write pins and obstructions. With -hide a pin is only the piece of metal under its label, and the rest
    # of its net goes into the obstruction.
    lef write $env(LEF_OUTPUT) -hide
}

# Stop on any script error. Magic reports an error in a script and still exits with status 0.
if {[catch {write_view $ports} message]} {
    fail "script error: $message"
}
puts "lef: done"
quit -noprompt
