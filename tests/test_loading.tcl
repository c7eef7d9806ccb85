#!/usr/bin/env tclsh
# Known-answer tests of the loading figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loading.tcl]
source [file join $root tests check.tcl]

# TEST low the worse state
set figures [loading::figures {18.79 63} {18.79 63} {18.70 63} {18.75 63}]
check low_state {[near [dict get $figures delta_low_db] -0.09 1e-9]}
check high_state {[near [dict get $figures delta_high_db] -0.04 1e-9]}
check worst_low {[near [dict get $figures delta_db] 0.09 1e-9]}
check bare_power {[near [dict get $figures pout_bare_dbm] 18.79 1e-9]}
check code {[dict get $figures code_seen] == 63}

# TEST high the worse state, the other order
set figures [loading::figures {18.79 63} {18.79 63} {18.75 63} {18.70 63}]
check worst_high {[near [dict get $figures delta_db] 0.09 1e-9]}
check high_state_swapped {[near [dict get $figures delta_high_db] -0.09 1e-9]}

# each state against the bare chip with the same inputs
set figures [loading::figures {18.79 63} {18.83 63} {18.75 63} {18.80 63}]
check low_own_time {[near [dict get $figures delta_low_db] -0.04 1e-9]}
check high_own_time {[near [dict get $figures delta_high_db] -0.03 1e-9]}
check bare_high_power {[near [dict get $figures pout_bare_high_dbm] 18.83 1e-9]}

# a tapped chip above the bare one counts by its size
set figures [loading::figures {18.79 63} {18.79 63} {18.91 63} {18.75 63}]
check low_above {[near [dict get $figures delta_low_db] 0.12 1e-9]}
check worst_above {[near [dict get $figures delta_db] 0.12 1e-9]}
set figures [loading::figures {18.79 63} {18.79 63} {18.77 63} {18.64 63}]
check worst_below {[near [dict get $figures delta_db] 0.15 1e-9]}

# a run at another code, or with a missing or garbled figure, fails
check code_high_state {[raises {loading::figures {18.79 63} {18.79 63} {18.70 63} {18.75 62}}]}
check code_low_state {[raises {loading::figures {18.79 63} {18.79 63} {18.70 40} {18.75 63}}]}
check code_bare {[raises {loading::figures {18.79 0} {18.79 63} {18.70 63} {18.75 63}}]}
check code_bare_later {[raises {loading::figures {18.79 63} {18.79 16} {18.70 63} {18.75 63}}]}
check code_garbled {[raises {loading::figures {18.79 63} {18.79 63} {18.70 63} {18.75 6x}}]}
check power_missing {[raises {loading::figures {18.79 63} {18.79 63} {63} {18.75 63}}]}
check power_garbled {[raises {loading::figures {18.79 63} {18.79 63} {18.70 63} {nan 63}}]}
check power_empty {[raises {loading::figures {} {18.79 63} {18.70 63} {18.75 63}}]}

report
