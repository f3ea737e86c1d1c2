read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef build/lef/skewring.lef

# each pin of the macro with its direction and use
set master [[ord::get_db] findMaster skewring]
if {$master eq "NULL" || $master eq ""} {
    puts "no macro skewring in build/lef/skewring.lef"
    exit 1
}
set listing [open build/lef/pins.txt w]
foreach pin [$master getMTerms] {
    set line "[$pin getName] [$pin getIoType] [$pin getSigType]"
    puts $line
    puts $listing $line
}
close $listing
