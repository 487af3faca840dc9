Outputs of the logic bench's simulations (bench/logic_tb.sv, bench/logic_reset_tb.sv), written by
hand for the parser's tests (tests/test_logic_bench.py), and one parameter file of the model that the
bench itself runs on.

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
