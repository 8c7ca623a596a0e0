# Worst setup and hold slack at each corner, after the final extraction, with the SDC's derates: fs_slack.rpt
set f [open [file join $::env(REPORTS_DIR) fs_slack.rpt] w]
puts $f "# fs_sequencer: worst slack of the routed design, ns, at each corner"
foreach corner $::env(CORNERS) {
    puts $f [format "%s setup_ns %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts $f [format "%s hold_ns %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $f
