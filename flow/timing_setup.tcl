# The DAC registers' asynchronous clear at the k = 7 edge races the output
# register that takes them at that same edge. OpenSTA leaves clear arcs
# untimed unless asked, so every stage times them and hold repair sees them.
set ::sta_preset_clear_arcs_enabled 1

# Four digits in every report, so that the parsed slacks are not rounded
set ::sta_report_default_digits 4
