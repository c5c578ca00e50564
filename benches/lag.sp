Rail monitor ramp lag against a slow ramp

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=0.1 slow_factor=1000
.param ramp_slope={slope}
.param rise_time={vdd/(ramp_slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(ramp_slope*1e3)}

* SUPPLY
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

.csparam slope={slope} slow_factor={slow_factor}

.option method=gear
.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(rail) v(rst_n)
run
wrdata lag_ramp.dat v(ramp) v(rail) v(rst_n)
destroy all

* DC LEVELS
* A ramp a thousand times slower leaves about a thirtieth of the square-root lag of vb and vc,
* and the step cap keeps its cost equal to the corner's ramp.
let slow_slope = slope/slow_factor
alterparam ramp_slope=$&slow_slope
reset
save v(ramp) v(rail) v(rst_n)
run
wrdata lag_slow.dat v(ramp) v(rail) v(rst_n)
.endc
.end
