# comparator bench: delays at 1.62 V and 1.98 V, worst of the two, and the shift

source [file join [file dirname [file normalize [info script]]] conv_delay.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc comparator_figures {folder} {
    set table [phase::read_table [file join $folder comparator_wave.txt] 10]
    set times [phase::column $table [lindex [dict get $table names] 0]]
    set delays {}
    foreach {comparator difference direction} {vh dh rise vl dl fall} {
        foreach side {lo hi} {
            set supply [lindex [phase::column $table supply_$side] 0]
            dict set delays $comparator $side [conv::delay $times [phase::column $table $difference] \
                    $direction [phase::column $table ${comparator}_out_$side] $supply]
        }
    }

    set lines {}
    set shift 0.0
    foreach comparator {vh vl} {
        set low [dict get $delays $comparator lo]
        set high [dict get $delays $comparator hi]
        lappend lines [format "delay_%s_ns = %.2f" $comparator [expr {[conv::worst $low $high] * 1e9}]]
        set shift [conv::worst $shift [conv::shift $low $high]]
    }
    lappend lines [format "delay_shift_ns = %.2f" [expr {$shift * 1e9}]]
    return $lines
}

post::main conv_comparator_post {comparator_figures [post::folder]}
