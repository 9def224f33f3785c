# logicmeas cases

source [file join $root tb lib logicmeas.tcl]
set flow_cases [file join $root tests cases flow]
set flow_reports [file join $flow_cases reports]

# Flow timing reports
check slack_known_setup {
    near [logicmeas::timing_slack [file join $flow_reports hf_ctrl_slow_setup.rpt] slow setup] 7.8092 1e-4
}

check slack_keeps_negative_sign {
    near [logicmeas::timing_slack [file join $flow_reports hf_ctrl_fast_setup.rpt] fast setup] -0.1250 1e-4
}

check slack_corner_takes_hold_when_worse {
    near [logicmeas::corner_slack $flow_reports slow] 0.5822 1e-4
}

check slack_corner_takes_setup_when_worse {
    near [logicmeas::corner_slack $flow_reports fast] -0.1250 1e-4
}

check slack_refuses_other_corner {
    refuses {logicmeas::timing_slack [file join $flow_reports hf_ctrl_slow_setup.rpt] fast setup}
}

check slack_refuses_hold_report_as_setup {
    refuses {logicmeas::timing_slack [file join $flow_reports hf_ctrl_slow_hold.rpt] slow setup}
}

check slack_refuses_sign_against_verdict {
    refuses {logicmeas::timing_slack [file join $flow_cases hold_sign_swapped.rpt] slow hold}
}

check slack_refuses_doubled_worst {
    refuses {logicmeas::timing_slack [file join $flow_cases hold_worst_doubled.rpt] slow hold}
}

check slack_refuses_garbled_worst {
    refuses {logicmeas::timing_slack [file join $flow_cases setup_garbled.rpt] slow setup}
}

check slack_refuses_truncated_report {
    refuses {logicmeas::timing_slack [file join $flow_cases setup_truncated.rpt] slow setup}
}

check slack_refuses_missing_report {
    refuses {logicmeas::corner_slack [file join $flow_cases logs] slow}
}

# Flow routing reports
check drc_known_count {
    near [logicmeas::route_drc_count [file join $flow_reports 5_route_drc.rpt]] 2 0
}

check drc_empty_report_is_clean {
    near [logicmeas::route_drc_count [file join $flow_cases drc_empty.rpt]] 0 0
}

check drc_refuses_garbled_report {
    refuses {logicmeas::route_drc_count [file join $flow_cases drc_garbled.rpt]}
}

check drc_log_takes_last_iteration {
    near [logicmeas::route_log_violations [file join $flow_cases logs 5_2_route.log]] 2 0
}

check drc_log_refuses_unfinished_route {
    refuses {logicmeas::route_log_violations [file join $flow_cases route_unfinished.log]}
}

check violations_sum_drc_antenna_unrouted {
    near [logicmeas::flow_violations $flow_reports [file join $flow_cases logs]] 3 0
}

check violations_refuse_missing_route_check {
    refuses {logicmeas::route_checks [file join $flow_cases route_check_short.rpt]}
}

check violations_refuse_missing_log {
    refuses {logicmeas::flow_violations $flow_reports $flow_reports}
}

# Logic testbench and reset test counts
set logic_cases [file join $root tests cases logic]

check logic_counts_clean_run {
    set counts [logicmeas::logic_summary [hfmeas::read_text [file join $logic_cases logic_pass.log]]]
    near [dict get $counts checks] 199 0
    near [dict get $counts failures] 0 0
}

check logic_counts_failures {
    set counts [logicmeas::logic_summary [hfmeas::read_text [file join $logic_cases logic_fail.log]]]
    near [dict get $counts failures] 2 0
}

check logic_refuses_unlisted_failure {
    refuses {logicmeas::logic_summary [hfmeas::read_text [file join $logic_cases logic_miscount.log]]}
}

check logic_refuses_run_without_counts {
    refuses {logicmeas::logic_summary [hfmeas::read_text [file join $logic_cases logic_truncated.log]]}
}

check logic_refuses_missing_log {
    refuses {hfmeas::read_text [file join $logic_cases no_such.log]}
}

check reset_counts_clean_run {
    near [logicmeas::reset_summary [hfmeas::read_text [file join $logic_cases reset_clean.log]]] 0 0
}

check reset_counts_unknown_bits {
    near [logicmeas::reset_summary [hfmeas::read_text [file join $logic_cases reset_unknown.log]]] 14 0
}

check reset_refuses_run_without_counts {
    refuses {logicmeas::reset_summary [hfmeas::read_text [file join $logic_cases reset_truncated.log]]}
}

check reset_refuses_run_without_samples {
    refuses {logicmeas::reset_summary [hfmeas::read_text [file join $logic_cases reset_no_samples.log]]}
}
