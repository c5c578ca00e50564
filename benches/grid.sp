Rail monitor ramp against the slowest ramp of the grid

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=0.1 reference_slope=0.01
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

.csparam slope={slope} reference_slope={reference_slope}

.option method=gear
.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(rail) v(rst_n)
run
wrdata grid_ramp.dat v(ramp) v(rail) v(rst_n)

* REFERENCE RAMP
* The slowest ramp is its own reference, so it is written again rather than run twice.
if slope > reference_slope * 1.001
  destroy all
  alterparam ramp_slope=$&reference_slope
  reset
  save v(ramp) v(rail) v(rst_n)
  run
end
wrdata grid_reference.dat v(ramp) v(rail) v(rst_n)
.endc
.end
