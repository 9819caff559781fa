# rc file of the batch netlisting: the symbol path is set from this file's folder, so no ~/.xschem is read
set centroidcells_xschem [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH $centroidcells_xschem:$XSCHEM_SHAREDIR/xschem_library/devices

# root of the build whose KIT/netlist folders the testbenches include
if {[info exists env(CENTROIDCELLS_BUILD)] && $env(CENTROIDCELLS_BUILD) ne {}} {
    set centroidcells_build [file normalize $env(CENTROIDCELLS_BUILD)]
} else {
    set centroidcells_build [file dirname $centroidcells_xschem]/build
}
