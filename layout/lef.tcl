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

# Read the layout
gds read $env(LEF_GDS)
load por
select top cell

# Ports from the top cell's labels
port makeall
set found {}
for {set index [port first]} {$index != -1} {set index [port $index next]} {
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

# Directions, uses and order
set position 0
foreach {name direction use} $ports {
    incr position
    port $name index $position
    port $name class $direction
    port $name use $use
    puts "lef: pin $name [port $name class] [port $name use]"
}

# Set the size from the outline of the GDS, because Magic drops the thick-oxide layer where it holds no
# device and its own bounding box of the cell comes out narrower than the drawn one
units internal
box values {*}$env(LEF_OUTLINE)
property FIXED_BBOX [box values]
units microns
puts "lef: outline [box values]"

lef write $env(LEF_OUTPUT) -hide
quit -noprompt
