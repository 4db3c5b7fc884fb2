# Remove what the make targets build; signoff keeps its own folders under build/signoff

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach folder {cosim synth flow routed gen layout extracted core_mismatch} {
    file delete -force [file join $root build $folder]
}
