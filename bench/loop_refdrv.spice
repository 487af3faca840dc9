* ------------------------------------------------------------------------------------------------
* loop_refdrv.spice: reference driver's delay into the pfd
* ------------------------------------------------------------------------------------------------
* The level's reference source and kit driver, loaded with a pfd and the wire load as in the level
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefin refin 0 pulse({vdd} 0 {tref0} 100p 100p 19.9n 40n)
xdrv refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
xpfd ref 0 0 up upb dn dnb lw vdd 0 pfd
cw_ref ref 0 20f
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
.options method=trap klu
.tran 20p {tref0+2n} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata refdrv.txt v(ref)
.endc
.end
