Outputs of the logic bench's simulations (bench/logic_tb.sv, bench/logic_reset_tb.sv), written by
hand for the parser's tests (tests/test_logic_bench.py), and the parameter files of the model that the
bench itself runs on (bench/logic.py reads them from this folder unless given --corners or --params).
The three corner files are generated, not written by hand: `make model-params` runs the model bench
at tt, ss and ff (outside CI) and writes each fit here with its header. The model bench also runs the
corner-dependent logic cases on the file it has just fitted (bench/logic.py --params).

| file | what it holds |
|---|---|
| case_good.log | one case, three checks, one failed, two figures, its end line |
| case_timeout.log | a case stopped by its own time limit after one check |
| case_count_mismatch.log | an end line that disagrees with the checks printed |
| case_bad_status.log | a check whose verdict is neither PASS nor FAIL |
| case_no_end.log | a run that stopped before its end line |
| case_other_case.log | a check line that names another case |
| case_sim_error.log | an Icarus run-time error before the end line |
| reset_good.log | the reset test with two unknown bits listed |
| reset_no_end.log | the reset test cut short |
| reset_mismatch.log | a count that disagrees with the bits listed |
| corner_ss_drift.svh | the first cut's slow corner, typed in: a ring that drifts 0.124 %/C and can't reach 800 MHz at -40 C, for the cases drift_step, drift_limit and cal_fail (bench/logic.py) |
| corner_tt.svh | the model bench's fit at tt (27 C, 1.80 V), from make model-params, run of 2026-12-22: every case not listed against another file |
| corner_ss.svh | the model bench's fit at ss (125 C, 1.71 V), from make model-params, run of 2026-12-22: lock_ss_n32 |
| corner_ff.svh | the model bench's fit at ff (-40 C, 1.89 V), from make model-params, run of 2026-12-22: bypass_ff_n16 |
