* Tables written by ngspice 45 (ngspice -b probe.cir, run in this folder): the reader of
* measure/waves.py takes wrdata_singlescale_names.txt and refuses the other two.
vsupply sup 0 dc 1.8
r1 sup 0 1k
vclk clk 0 pulse(0 1.8 1n 50p 50p 4n 10n)
r2 clk fb 100
c1 fb 0 10f
.tran 100p 20n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_singlescale_names.txt v(clk) v(fb) i(vsupply)
unset wr_vecnames
wrdata wrdata_singlescale_nonames.txt v(clk) v(fb)
unset wr_singlescale
set wr_vecnames
wrdata wrdata_pairs_names.txt v(clk) v(fb)
.endc
.end
