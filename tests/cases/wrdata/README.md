# wrdata cases

Small tables in the form ngspice 45 writes with `set wr_singlescale` and `set wr_vecnames`
(tests/test_measure_waves.py). good.txt is read; every other file is refused with the fault its
name says: empty.txt (no bytes), blank.txt (blank lines only), garbled.txt (a letter O in a
number), nan.txt (a value that is not a number), short_row.txt (a line one column short),
backwards.txt (time runs backwards), header_only.txt (no time points), repeated_name.txt (a name
twice in the header).
