# Run as: magic -dnull -noconsole -rcfile <kit magicrc> devices.tcl
# with ILMOS_DEVICES naming a Tcl file that sets outdir and cells.
source $env(ILMOS_DEVICES)

proc make_device {name generator overrides} {
    set parameters [dict merge [sg13g2::${generator}_defaults] $overrides]
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    cellname rename $cell $name
    load $name
    select top cell
}

foreach {name generator overrides} $cells {
    make_device $name $generator $overrides
    drc check
    drc catchup
    puts "device $name $generator errors [drc list count total]"
    gds write [file join $outdir $name.gds]
}
quit -noprompt
