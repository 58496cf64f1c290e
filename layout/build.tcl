# ------------------------------------------------------------------------------------------------
# build.tcl : draws dac_core in batch and writes its GDS
# ------------------------------------------------------------------------------------------------
if {[catch {
    source [file join [file dirname [info script]] dac_core.tcl]
    draw_top
    load dac_core
    select top cell
    file mkdir build/gds
    gds write build/gds/dac_core.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
