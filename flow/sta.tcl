# Slack of the routed mekra_seq at the slow and fast corners, with the SDC's 5% derate.
# Writes one report for each corner and check into STA_OUT, each ending in its worst slack.
set results $::env(RESULTS)
set out $::env(STA_OUT)
set lib $::env(PLATFORM_LIB)

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed nets from the flow's OpenRCX run
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set report $out/${check}_${corner}.rpt
    report_checks -corner $corner -path_delay $delay -group_path_count 5 \
      -format full_clock_expanded -fields {slew cap} -digits 4 > $report
    set file [open $report a]
    puts $file "worst slack $check $corner [format %.4f [worst_slack -corner $corner -$delay]]"
    close $file
  }
}

# Endpoints left unconstrained, slew, load and fanout limits, size
check_setup -verbose > $out/check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
tee -file $out/area.rpt -quiet {report_design_area}
tee -file $out/cells.rpt -quiet {report_cell_usage}
