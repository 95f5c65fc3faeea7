package ifneeded dilvec 0.1 [list apply {{dir} {
    foreach part {design kit hbt vector output polyphase pair network search states reference dac size xschem top stress bench quadrature main} {
        source [file join $dir $part.tcl]
    }
    package provide dilvec 0.1
}} $dir]
