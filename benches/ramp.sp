Rail monitor ramp bench

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=0.1
.param rise_time={vdd/(slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(slope*1e3)}

* SUPPLY
* the step cap keeps 0.5 mV of rail a step, so every ramp costs the same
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
run
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(ramp) v(rail) v(rst_n)
.endc
.end
