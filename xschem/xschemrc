# Schematic setup

# Load the kit's setup. Set PDK first: the kit's setup sources its menus from $PDK, and a PDK left in the
# environment for another kit stops it halfway without a word from xschem.
set env(PDK) ihp-sg13g2
if {[catch {source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc} message]} {
    puts stderr "xschemrc: $message"
    exit 1
}

# Add this folder for the macro's symbol
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
