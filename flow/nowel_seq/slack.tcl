# Worst setup and hold slack of the routed sequencer at each corner, in seconds

define_corners slow fast
foreach corner {slow fast} {
    read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_db $::env(NOWEL_ODB)
read_sdc $::env(NOWEL_FINAL_SDC)
read_spef $::env(NOWEL_SPEF)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL" || $scene eq ""} {
        error "no scene $corner"
    }
    foreach side {max min} {
        puts "slack $corner $side [sta::worst_slack_scene $scene $side]"
    }
}
