Rail monitor power-up, hold and fast power-down

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=1 hold_time=0
.param rise_time={vdd/(slope*1e3)}
.param step_max={0.5e-3/(slope*1e3)}

* SUPPLY
* The rail falls straight after the hold, so the falling path starts from wherever the hold left it.
vramp ramp 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {2*rise_time+hold_time} 0)
rsource ramp rail 100

* TRIM CODE 100
rtrim2 rail trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut rail 0 trim2 trim1 trim0 rst_n rail_monitor

* LOAD
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(rail) v(rst_n) v(xdut.xcore.va)
run
wrdata power_down.dat v(ramp) v(rail) v(rst_n) v(xdut.xcore.va)
.endc
.end
