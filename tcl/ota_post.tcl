# ota bench: phase margin and tail headroom at VINT = VL and VINT = VH
# Headroom is the tail device's |VDS| - |VDSAT| at the operating point.

source [file join [file dirname [file normalize [info script]]] phase.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc ota_figures {folder} {
    set tail [phase::read_table [file join $folder ota_tail.txt]]
    set lines {}
    foreach end {vl vh} {
        set loop [phase::loop [phase::read_table [file join $folder ota_loop_$end.txt] 3] loop_$end]
        set margin [dict get [phase::margin $loop] margin]
        set headroom [phase::headroom [lindex [phase::column $tail vds_$end] 0] \
                [lindex [phase::column $tail vdsat_$end] 0]]
        lappend lines [format "phase_margin_deg = %.2f" $margin]
        lappend lines [format "tail_headroom_v_%s = %.4f" $end $headroom]
    }
    return $lines
}

post::main ota_post {ota_figures [post::folder]}
