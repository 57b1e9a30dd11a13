# Worst setup and hold slack of the routed siatra_trim at the slow and fast library
# corners, with the routed parasitics and the propagated clock tree.
#   SIATRA_FLOW_RESULTS=<the flow's results folder> openroad -exit -no_init flow/slack.tcl
# Prints one line a corner and check: "slack CORNER setup|hold VALUE" in ns. Any missing
# file, or a corner with no timed path, is an error (OpenROAD then exits non-zero).

set flow_dir [file dirname [file normalize [info script]]]
set results $::env(SIATRA_FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The flow's own corners (flow/config.mk): VDIG's floor hot, its ceiling cold
set libs [dict create \
    slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]
set odb $results/6_final.odb
set spef $results/6_final.spef
set sdc $flow_dir/siatra_trim.sdc

foreach file [list {*}[dict values $libs] $odb $spef $sdc] {
    if {![file readable $file]} {
        error "slack.tcl: cannot read $file"
    }
}

define_corners {*}[dict keys $libs]
dict for {corner lib} $libs {
    read_liberty -corner $corner $lib
}
read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $spef

# Liberty times are in ns here; refuse anything else rather than print a wrong unit
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} {
    error "slack.tcl: the time unit is [sta::unit_scale time] s, not 1 ns"
}

foreach corner [dict keys $libs] {
    foreach {check minmax} {setup -max hold -min} {
        set slack [sta::worst_slack $minmax -corner $corner]
        # No timed path leaves the worst slack at OpenSTA's infinity
        if {abs($slack) > 1e6} {
            error "slack.tcl: no timed $check path at corner $corner"
        }
        puts [format "slack %s %s %.4f" $corner $check $slack]
    }
}
